import sys
from sch import Sheet

s = Sheet("norvic_tap")
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"),
                  ("opin", "chan"), ("ipin", "out_on"), ("ipin", "out_b")]:
    s.port(kind, net)

s.mos("n", "M1", "outp", "out_on", "chan", "vss", "1u", "0.13u", why="channel 01, about 4 ff on outp")
s.mos("p", "M2", "chan", "out_b", "outp", "vdd", "4u", "0.13u")
s.mos("n", "M3", "outn", "vss", "vss", "vss", "1u", "0.13u", why="dummy, balances outn")
s.mos("p", "M4", "vss", "vdd", "outn", "vdd", "4u", "0.13u")
s.write(sys.argv[1])
