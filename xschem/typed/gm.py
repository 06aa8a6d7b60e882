import sys
from sch import Sheet

s = Sheet("norvic_gm")
s.cols = 8
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "gp"), ("ipin", "gn"),
                  ("opin", "outp"), ("opin", "outn"), ("iopin", "vbn"), ("iopin", "vbp"),
                  ("iopin", "vbl"), ("ipin", "vctl"), ("opin", "vcm")]:
    s.port(kind, net)


def units(name, count, kind, d, g, source, b, w, l, ng, why=""):
    for i in range(count):
        s.mos(kind, f"{name}_{i + 1}", d, g, source, b, w, l, ng=ng, why=why if i == 0 else "")
    s.newrow()


def chain(name, first, last, node, count, w, l, model, why=""):
    nets = [first] + [f"{node}{i + 1}" for i in range(count - 1)] + [last]
    for i in range(count):
        s.res(f"{name}_{i + 1}", nets[i], nets[i + 1], "vss", w, l, why=why if i == 0 else "", model=model)
    s.newrow()


# One instance per drawn device, so that each takes its own mismatch draw.
s.note("input pair")
units("M1", 4, "n", "outn", "gp", "tail", "vss", "15u", "0.2u", 5,
      why="1.2 mA a side at gm/Id near 9: wider loses\nVgs - Vdsat at fast_hot, narrower loses gm.\nFour units of five 3 um fingers a side")
units("M2", 4, "n", "outp", "gn", "tail", "vss", "15u", "0.2u", 5)

s.note("tail")
units("M3", 8, "n", "tail", "vbn", "vss", "vss", "12u", "0.3u", 6,
      why="2.4 mA, eight units of six\nfingers of the nmos unit")

s.note("loads")
units("M4", 17, "p", "outp", "vbl", "vdd", "vdd", "4u", "0.2u", 2,
      why="fixed part, 17 units of the load reference at\n12.5 uA/um, 40 to 47% of the load current with\nthe conveyors' dc. Low density for Vdsat at the\nhigh peak")
units("M5", 17, "p", "outn", "vbl", "vdd", "vdd", "4u", "0.2u", 2)
units("M6", 23, "p", "outp", "vctl", "vdd", "vdd", "4u", "0.2u", 2,
      why="cmfb part, 23 units, 53 to 60% of the load\ncurrent: the larger share keeps its density, and\nso vctl against the error amplifier's mirror,\nsteady over corners")
units("M7", 23, "p", "outn", "vctl", "vdd", "vdd", "4u", "0.2u", 2)

s.note("shunt")
chain("R1", "outp", "mid", "shunt_p", 10, "0.5e-6", "13.5e-6", "rsil",
      why="two halves of ten 13.5 um segments,\n3.8 kohm across: +3100 ppm/K tracks\nthe fall of gm with temperature")
chain("R2", "mid", "outn", "shunt_n", 10, "0.5e-6", "13.5e-6", "rsil")

s.note("references")
s.mos("n", "M8", "tref", "vbn", "vss", "vss", "2u", "0.3u", why="nmos unit, 50 uA fed in at vbn")
s.mos("n", "M10", "vbn", "gp", "tref", "vss", "1.2u", "0.2u",
      why="replica of the pair at its density: holds the\nunit's drain near the tail voltage. It enters triode\nat fast_hot, where vbn is only 95 mV above the tail,\nand the tail ratio moves by under 1%")
s.mos("n", "M11", "vbn", "gn", "tref", "vss", "1.2u", "0.2u")
s.mos("p", "M9", "vbp", "vbp", "vdd", "vdd", "2u", "0.2u", why="pmos unit for the conveyors,\n50 uA drawn out at vbp")
s.mos("p", "M12", "lref", "vbl", "vdd", "vdd", "4u", "0.2u", ng=2,
      why="load unit, 50 uA drawn out at vbl, the end of R3\naway from the drain. R3 drops 0.23 V, so the unit's\nVsd sits near the loads' at rest")
s.newrow()
chain("R3", "lref", "vbl", "lref_", 2, "1e-6", "9e-6", "rppd", why="two 9 um segments")

s.note("output common mode")
s.mos("n", "M13", "vdd", "gp", "vsrc", "vss", "2.3u", "0.2u", why="replica of the pair's source at the pair's density")
s.mos("n", "M14", "vdd", "gn", "vsrc", "vss", "2.3u", "0.2u")
s.mos("n", "M15", "vsrc", "vbn", "vss", "vss", "2u", "0.3u")
s.mos("n", "M16", "vsrc", "vbn", "vss", "vss", "2u", "0.3u")
s.newrow()
chain("R4", "vdd", "vcm", "upper_", 7, "0.5e-6", "12e-6", "rppd",
      why="vcm = vsrc + 0.46 (vdd - vsrc): the outputs sit between\nthe pair's source and vdd, with the pair and the loads at\nabout equal saturation margin over the corners.\nThirteen 12 um segments")
chain("R5", "vcm", "vsrc", "lower_", 6, "0.5e-6", "12e-6", "rppd")
s.write(sys.argv[1])
