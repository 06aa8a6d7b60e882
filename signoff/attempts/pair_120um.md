# Input pair widened from 60 to 120 um

The combined design of that time (loads at their first density, vcm at 0.42 of vdd - vsrc) with the pair at twice its width.

Saturation margins (Vds less the model's own Vdsat) of the input pair, the fixed loads and the CMFB-controlled loads, from plain ngspice operating points of the leaf schematics at a static differential output of 210 mV, against the 50 mV of the rows pair_saturation, load_saturation and cmfb_load_saturation. Design notes, Saturation margins of the gain stage at 1.08 V.

| Corner | Pair | Fixed load | Controlled load |
|---|---|---|---|
| typ | -41 mV | -3 mV | 18 mV |
| slow_hot | -97 mV | -73 mV | -40 mV |
| fast_hot | -144 mV | -119 mV | -98 mV |

Gain 15.05 dB at typ and 12.10 dB at fast_hot, bandwidth 1.45 GHz at typ. The wider pair lowers its overdrive, but the tail rises by as much, so the pair's margin does not improve.
