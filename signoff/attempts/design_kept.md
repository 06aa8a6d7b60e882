# Half-density loads, 17 fixed units, vcm at 0.46 of vdd - vsrc

The design kept: loads and load unit at half their first density (12 to 13 uA/um), the fixed part at 17 units of 4 um and the controlled part at 92 um, and vcm at 0.46 of vdd - vsrc. The margins are the eye testbench's (sat_pair_mv, sat_load_mv, sat_ctl_load_mv), the worse side over the 2 Gb/s pattern, Vds less an estimated Vdsat of Vgs - Vth + 2kT/q, on the compact core extracted, from `signoff run signoff/norvic.toml`. Design notes, Saturation margins of the gain stage at 1.08 V.

| Corner | Pair | Fixed load | Controlled load |
|---|---|---|---|
| typ | -8.8 mV | 31.3 mV | 39.2 mV |
| slow_hot | -62.8 mV | -33.8 mV | -5.4 mV |
| slow_cold | -12.0 mV | 38.2 mV | 65.3 mV |
| fast_cold | 55.9 mV | 105.4 mV | 100.1 mV |
| fast_hot | -84.5 mV | -65.2 mV | -58.6 mV |

At fast_hot the pair's and the fixed load's margins together stay 196 to 263 mV short of 100 mV in every attempt. Under the estimate the pair's margin does not depend on its width or current, and the sum at the two peaks of one output is vdd less the output's swing, the pair's gate voltage less its threshold, and the loads' overdrive. Meeting 50 mV on both at 1.08 V would take loads of about 1 mm of PMOS per output, roughly 1 pF more on each output, or a lower input common mode than the specification's 0.9 V.
