# Loads twice as wide, load unit unchanged

The combined design of that time (vcm at 0.42 of vdd - vsrc) with the fixed and controlled loads at twice their width and the load unit kept, so the fixed part mirrors twice the current at the same density.

Saturation margins (Vds less the model's own Vdsat) of the input pair, the fixed loads and the CMFB-controlled loads, from plain ngspice operating points of the leaf schematics at a static differential output of 210 mV, against the 50 mV of the rows pair_saturation, load_saturation and cmfb_load_saturation. Design notes, Saturation margins of the gain stage at 1.08 V.

| Corner | Pair | Fixed load | Controlled load |
|---|---|---|---|
| typ | -9 mV | -24 mV | 134 mV |
| slow_hot | -61 mV | -106 mV | 65 mV |
| fast_hot | -107 mV | -162 mV | -11 mV |

Gain 13.80 dB at typ and 10.66 dB at fast_hot, bandwidth 1.53 GHz at typ. The fixed part took 1.61 mA and the controlled part 0.22 mA, which left the common-mode loop without range.
