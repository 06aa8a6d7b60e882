import sys
from sch import Sheet

s = Sheet("norvic_cmfb")
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"),
                  ("ipin", "vcm"), ("iopin", "vbp"), ("opin", "vctl")]:
    s.port(kind, net)


def units(name, count, kind, d, g, source, b, w, l, why=""):
    for i in range(count):
        s.mos(kind, f"{name}_{i + 1}", d, g, source, b, w, l, why=why if i == 0 else "")


# One instance per drawn device, so that each takes its own mismatch draw.
s.note("resistive sense")
s.res("R1", "outp", "sense", "vss", "0.5e-6", "38e-6",
      why="20 kohm each: no sense capacitor on the outputs,\nten times the output resistance")
s.res("R2", "outn", "sense", "vss", "0.5e-6", "38e-6")

s.note("error amplifier")
units("M1", 4, "n", "mirror", "sense", "ctail", "vss", "0.75u", "0.5u",
      why="narrow: enough Vgs to keep ctail below vctl by a\nVdsat at fast_hot. Four 0.75 um units a side\nat 25 uA a side: the random offset falls with area")
units("M2", 4, "n", "vctl", "vcm", "ctail", "vss", "0.75u", "0.5u")
s.newrow()
units("M3", 4, "p", "mirror", "mirror", "vdd", "vdd", "0.475u", "0.2u",
      why="13 uA/um, between the widths that null the\noutput common-mode error at slow_cold and at\nfast_hot. Four 0.475 um units a side")
units("M4", 4, "p", "vctl", "mirror", "vdd", "vdd", "0.475u", "0.2u")
s.newrow()
units("M5", 12, "n", "ctail", "vbt", "vss", "vss", "2u", "0.5u",
      why="50 uA at low density: saturated with\n0.15 V across it at slow_hot. Twelve 2 um units")
s.newrow()

s.note("tail reference")
units("M6", 2, "p", "vbt", "vbp", "vdd", "vdd", "0.5u", "0.2u",
      why="half a pmos unit, 25 uA, in two")
s.newrow()
units("M7", 6, "n", "vbt", "vbt", "vss", "vss", "2u", "0.5u", why="half the tail")
s.newrow()

s.note("dominant pole")
for index in range(5):
    s.cap(f"C{index + 1}", "vdd", "vctl", "30.0e-6", "30.0e-6",
          why="6.8 pF in five 30 um squares, to vdd: the load gates\nfollow the loads' sources, so supply ripple does not\nreach the output common mode" if index == 0 else "")
s.write(sys.argv[1])
