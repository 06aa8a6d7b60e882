# vcm raised to 0.55 of vdd - vsrc

Loads and load unit at half density as in the design kept; vcm at 0.55 of vdd - vsrc instead of 0.46.

Saturation margins (Vds less the model's own Vdsat) of the input pair, the fixed loads and the CMFB-controlled loads, from plain ngspice operating points of the leaf schematics at a static differential output of 210 mV, against the 50 mV of the rows pair_saturation, load_saturation and cmfb_load_saturation. Design notes, Saturation margins of the gain stage at 1.08 V.

| Corner | Pair | Fixed load | Controlled load |
|---|---|---|---|
| typ | 92 mV | -56 mV | -40 mV |
| slow_hot | 27 mV | -122 mV | -98 mV |
| fast_hot | -31 mV | -173 mV | -169 mV |

Gain 13.55 dB at typ and 10.23 dB at fast_hot (under the 11 dB row), bandwidth 1.58 GHz at typ. A higher vcm moves margin from the loads to the pair at about one to one.
