# Half-density loads with the fixed part at 23 units

Loads and load unit at half density, vcm at 0.46 of vdd - vsrc, the fixed part at 23 units instead of 17, so the CMFB controls about 40 % of the load current.

Saturation margins (Vds less the model's own Vdsat) of the input pair, the fixed loads and the CMFB-controlled loads, from plain ngspice operating points of the leaf schematics at a static differential output of 210 mV, against the 50 mV of the rows pair_saturation, load_saturation and cmfb_load_saturation. Design notes, Saturation margins of the gain stage at 1.08 V.

| Corner | Pair | Fixed load | Controlled load |
|---|---|---|---|
| typ | 6 mV | 21 mV | 21 mV |
| slow_hot | -52 mV | -50 mV | -35 mV |
| fast_hot | -101 mV | -95 mV | -94 mV |

Gain 13.97 dB at typ and 11.50 dB at fast_hot, bandwidth 1.59 GHz at typ. The output common-mode error then rose to 2.4 to 2.7 mV at slow_cold and fast_hot, so the fixed part went back to 17 units.
