import sys
from sch import Sheet

s = Sheet("norvic_comp")
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "chan"), ("ipin", "cm"),
                  ("ipin", "ref_hi"), ("ipin", "ref_lo"), ("ipin", "tst_en"), ("ipin", "tst_pol"),
                  ("ipin", "tst_hold"), ("ipin", "comp_clk"), ("opin", "comp_q")]:
    s.port(kind, net)

s.cols = 4
s.cap("C1", "sig", "chan", "10u", "10u", why="sampling, 150 ff")
s.cap("C2", "ref", "step", "10u", "10u", why="reference, equal to c1")
s.cap("C3", "chan", "vss", "11.5u", "11.5u", why="200 ff, holds the plate under kickback")
s.cap("C4", "step", "vss", "11.5u", "11.5u", why="200 ff, equal to c3")
s.mos("p", "M1", "sig", "tst_hold", "cm", "vdd", "2u", "0.13u", why="hold switch, pair matched")
s.mos("p", "M2", "ref", "tst_hold", "cm", "vdd", "2u", "0.13u")
s.mos("p", "M3", "step", "low_b", "ref_lo", "vdd", "2u", "0.13u", why="threshold step")
s.mos("p", "M4", "step", "high_b", "ref_hi", "vdd", "2u", "0.13u")
s.wire("C5", "sig", "2f", why="input wire, matched pair")
s.wire("C6", "ref", "2f")
s.wire("C7", "step", "3f", why="plate wire, estimate")
s.newrow()

s.note("strongarm with a biased tail, so the input gates see no channel charge when comp_clk rises")
s.mos("n", "M5", "tail", "tst_en", "vss", "vss", "1u", "4u", why="long, about 30 ua in test mode")
s.mos("n", "M6", "drain_a", "sig", "tail", "vss", "16u", "1.2u", ng=4, why="19.2 um2, 1.3 mv pair sigma")
s.mos("n", "M7", "drain_b", "ref", "tail", "vss", "16u", "1.2u", ng=4, why="19.2 um2, 1.3 mv pair sigma")
s.mos("n", "M8", "out_a", "out_b", "drain_a", "vss", "8u", "1u", ng=4, why="latch, 8 um2 for offset")
s.mos("n", "M9", "out_b", "out_a", "drain_b", "vss", "8u", "1u", ng=4)
s.mos("p", "M10", "out_a", "out_b", "vdd", "vdd", "8u", "1u", ng=4, why="latch, 8 um2 for offset")
s.mos("p", "M11", "out_b", "out_a", "vdd", "vdd", "8u", "1u", ng=4)
s.mos("p", "M12", "out_a", "comp_clk", "vdd", "vdd", "1u", "0.13u", why="precharge")
s.mos("p", "M13", "out_b", "comp_clk", "vdd", "vdd", "1u", "0.13u")
s.mos("p", "M14", "drain_a", "comp_clk", "vdd", "vdd", "1u", "0.13u")
s.mos("p", "M15", "drain_b", "comp_clk", "vdd", "vdd", "1u", "0.13u")
s.newrow()

s.next_mos = 16

s.note("sr latch holds the decision while comp_clk is low")
s.nand(["out_a", "q_b"], "q")
s.nand(["out_b", "q"], "q_b")
s.inv("q_b", "comp_q", "1u", "0.5u")
s.inv("q", "q_load", "1u", "0.5u", why="loads q like comp_q loads q_b")
s.newrow()

s.note("threshold select")
s.inv("tst_pol", "pol_b")
s.newrow()
s.nand(["tst_en", "pol_b"], "low_b")
s.nand(["tst_en", "tst_pol"], "high_b")
s.newrow()

s.note("parked at vss in data mode, so no plate floats")
s.inv("tst_en", "park")
for node in ["chan", "step", "sig", "ref"]:
    s.numbered("n", node, "park", "vss", "vss", "0.5u", "0.13u", why="park switch" if node == "chan" else "")
s.write(sys.argv[1])
