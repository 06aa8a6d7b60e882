# Loads and load unit at two thirds of the density

The combined design of that time (vcm at 0.42 of vdd - vsrc) with the loads and the load unit scaled together to two thirds of their first density.

Saturation margins (Vds less the model's own Vdsat) of the input pair, the fixed loads and the CMFB-controlled loads, from plain ngspice operating points of the leaf schematics at a static differential output of 210 mV, against the 50 mV of the rows pair_saturation, load_saturation and cmfb_load_saturation. Design notes, Saturation margins of the gain stage at 1.08 V.

| Corner | Pair | Fixed load | Controlled load |
|---|---|---|---|
| typ | -21 mV | 26 mV | 54 mV |
| slow_hot | -75 mV | -50 mV | -10 mV |
| fast_hot | -120 mV | -101 mV | -73 mV |

Gain 13.97 dB at typ and 11.41 dB at fast_hot, bandwidth 1.62 GHz at typ.
