import sys
from sch import Sheet

s = Sheet("norvic_mux")
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                  ("opin", "gp"), ("opin", "gn"), ("ipin", "in_hi"), ("ipin", "in_lo"),
                  ("opin", "chan"), ("opin", "out_on"), ("opin", "out_b"),
                  ("ipin", "tst_en"), ("ipin", "tst_pol"), ("ipin", "mux_sel1"), ("ipin", "mux_sel0")]:
    s.port(kind, net)

s.mos("p", "M1", "gp", "tst_en", "inp", "vdd", "112u", "0.13u", ng=16, why="about 30 ohm, small against the 50 ohm source")
s.mos("p", "M2", "gn", "tst_en", "inn", "vdd", "112u", "0.13u", ng=16, why="about 30 ohm, small against the 50 ohm source")
s.newrow()

s.mos("p", "M3", "gp", "neg_b", "in_lo", "vdd", "2u", "0.13u", why="test switch, small beside the ladder")
s.mos("p", "M4", "gn", "neg_b", "in_hi", "vdd", "2u", "0.13u")
s.mos("p", "M5", "gp", "pos_b", "in_hi", "vdd", "2u", "0.13u")
s.mos("p", "M6", "gn", "pos_b", "in_lo", "vdd", "2u", "0.13u")
s.newrow()

s.mos("n", "M11", "gp", "gate_on", "chan", "vss", "1u", "0.13u", why="channel 10")
s.mos("p", "M12", "chan", "gate_b", "gp", "vdd", "4u", "0.13u")
s.mos("n", "M13", "gn", "vss", "vss", "vss", "1u", "0.13u", why="dummy, balances gn")
s.mos("p", "M14", "vss", "vdd", "gn", "vdd", "4u", "0.13u")
s.newrow()
s.wire("C1", "chan", "5f", why="chan wire to comp, estimate")
s.wire("C2", "chan", "20f", why="route from the tap, 170 um")
s.newrow()

s.next_mos = 15

s.note("decode")
s.inv("tst_pol", "pol_b")
s.inv("mux_sel1", "sel1_b")
s.inv("mux_sel0", "sel0_b")
s.newrow()
s.nand(["tst_en", "pol_b"], "neg_b")
s.nand(["tst_en", "tst_pol"], "pos_b")
s.nand(["tst_en", "sel1_b", "mux_sel0"], "out_b")
s.nand(["tst_en", "mux_sel1", "sel0_b"], "gate_b")
s.inv("out_b", "out_on")
s.inv("gate_b", "gate_on")
s.write(sys.argv[1])
