# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from plain ngspice runs of the schematic at the typical corner (tt, 1.2 V, 25 C) unless the entry says otherwise. The first five entries predate the test block, so those runs had only the two series switches in its place.

## Gain of 1.4 dB from the first shunt

The first gain stage had an rsil shunt 1 um wide and 60 um long (about 420 ohm across the outputs), and the gain came out at 1.4 dB. Half the shunt sat in parallel with each output and swamped the load, and the devices' own output conductance (the input pair's 0.5 mS at L = 0.2 um is the largest part) left less room than the plan's 0.8 kohm per side. The shunt is now two 0.5 um by 110 um halves, 3.1 kohm across, and the input pair is 48 um wide so its gm/Id stays near 10. The gain is 13.1 dB at typical and 12.1 dB at slow_hot.

## Cancellation that did not switch off

The cancel_en switch across R2 was first a PMOS with its well on vdd. With z near 0.69 V the body effect raised its threshold so far that its on resistance was about 2.3 times R2, and 70 % of the negative capacitance stayed with cancellation off. The bandwidth moved by 5 % between the two states and the cancellation ratio read low. The switch is now 20 um wide with its well on zr, which sits near z, so it has no body effect. With cancellation off the output capacitance is 297 fF against 180 fF with it on.

## Offset sigma of 5.8 mV

Sixteen mismatch samples of the offset bench gave 5.8 mV of input-referred offset sigma against the 4 mV limit. The z mirror and the PMOS z source carry 250 uA each, and their mismatch current flows through R2. The follower turned the resulting shift at z into a DC current on its output, amplified by R2/R3 (about 4). The follower gate is now AC-coupled from z through 216 fF, and 47 kohm of rppd returns it to zr, so its DC bias is the replica's and the z shift no longer reaches the outputs. The high-pass corner is near 16 MHz, far below the frequencies where the load matters. Sixteen samples then gave 3.0 mV of sigma. The cancellation ratio fell from 0.40 to 0.34 through the coupling divider, and R2 was lengthened from 5 um to 6 um to restore it.

## CMFB phase margin of 32 degrees

With a 600 fF compensation capacitor and a 100 uA error amplifier, Tian's loop gain showed a unity-gain frequency of 118 MHz and 32 degrees of phase margin at typical. The second pole of the common-mode loop lies near 100 MHz, so the crossing was far too high. The error amplifier now runs at 50 uA with half-width mirror devices (same current density as the loads, so vctl still sits at the load gate level), and the capacitor is 2.2 pF. The margin is 66 degrees at typical and 57.5 degrees at fast_cold, the worst of the four corners, with the crossing at 37 MHz and 49 MHz.

## Cancellation fading above 1 GHz

The negative capacitance is flat from 100 MHz to about 500 MHz and is almost gone by 2 GHz (the output capacitance with cancellation on rises from 180 fF at 100 MHz to 240 fF at 1 GHz and 324 fF at 2 GHz). Probing the conveyor shows the y node lagging by 18 degrees at 1 GHz, because C1 itself loads the diode's 1/gm (a y pole near 2.7 GHz, below the 5 GHz the plan asks for), and a follower gain of only 0.5. Raising the y branch to 400 uA, or trading C1 against R2, moved the bandwidth by less than 5 %. This is not fixed in the first cut. In the sign-off run of the schematic the bandwidth is 1.48 GHz at typical and 1.34 GHz at slow_hot, against the plan's 1.85 GHz and 1.3 GHz. A common-gate y input and a follower with more gm are the next step.

## Operating point lost at slow_cold

At slow_cold every bench that holds the test block found its operating point only through ngspice's transient fallback. In data mode the ladder had both enable switches open, so its taps floated, and the comparator's sampling plates (chan, step and the two top plates) were held by nothing but off switches and capacitors. The ladder's bottom switch is now always on, which holds the idle string at vss and still matches the top switch's resistance, and four small NMOS switches park the sampling plates at vss while tst_en is low. The operating point now converges directly at every corner.

## Wrong gain-check decisions from a clocked comparator tail

The StrongARM first had a tail switch clocked by comp_clk. When the tail turned on it pulled about 350 mV of charge off the floating top plates of the sampling capacitors, and the two bottom plates recovered at different speeds (one is driven from outp, the other from a ladder tap). A differential error of 14 to 20 mV resulted, so an 8 dB stand-in amplifier and the unity-gain channel both read as a pass in scratch runs with a behavioural stand-in for the amplifier. The tail is now a long NMOS (1 um by 4 um) enabled by tst_en, so it draws about 30 uA in test mode and nothing in data mode, and comp_clk drives only the precharge devices. The input pair's gate capacitance then attenuates the plate change to about 0.81 on both sides alike, so the threshold does not move. In the same scratch runs (tt at 1.2 V and 25 C, ss at 1.08 V and -40 C, ff at 1.32 V and -40 C) a 12 dB stand-in passed with 17 to 20 mV of margin, an 8 dB one failed with about 5 mV, and the unity-gain channel failed with 27 to 31 mV.

The comparator's offset sigma over 27 mismatch samples at tt is 3.4 mV, above the 3 mV that the gain-check budget allots to it. Larger latch and precharge devices are the likely fix and have not been tried.

## Conveyor poles near 1 GHz

One VCII- cell probed alone at typical had its y-to-z transimpedance 3 dB down near 0.7 GHz, a y input of 487 ohm with a 2.0 GHz corner, and about 110 fF on z against R2's 1.56 kohm. Most of the z capacitance was the 20 um cancel_en switch across R2, the 10 um PMOS source and the coupling capacitor's plate, and the y pole was set by C1 and three mirror gates on the diode's 1/gm. Cancellation moved the stage's bandwidth only from 1.15 to 1.48 GHz.

The cell was rebuilt as follows:

- R2 returns z to vdd and carries the z copy's DC itself, so no PMOS source and no reference node load z. The drop across R2 moves z, but the follower gate is AC-coupled and never sees it.
- The cancel_en switch sits in the source of the z copy (M6). With cancellation off the copy carries no current, z rests at vdd and no signal reaches the follower, while the y1 copy and the follower keep their DC, so the currents drawn from the outputs do not change between the modes. The switch loads no signal node.
- C1 is 96 fF instead of 120 fF, and the y branch runs at 300 uA, so the y input is faster. The follower runs at about 500 uA with R3 at 270 ohm, and a 216 fF capacitor across R3 places a zero near 2.8 GHz that offsets part of the lag of the y and z poles.
- The follower gate takes its DC through a 31 kohm rppd from its own replica, and the coupling capacitor is 384 fF with its bottom plate on z, so neither the resistor nor the plate cuts the coupling ratio.

A common-gate y input was considered and not built. Its input resistance is 1/gm of the common-gate device, which at the same current is no lower than the diode's, so it only separates C1 from the mirror gates, and the y pole stays set by C1 and the input device's gm.

The poles of one cell come from the conveyor testbench (`signoff sim signoff/norvic.toml vcii --corner typ -j 2 --out build/sim-vcii`, and the same at slow_hot), on the schematic. The cell is driven from 560 ohm with 210 fF per output, as in the core, and a test current is injected into y. The follower's corner is taken on its output current per volt at z, because the capacitor across R3 makes the voltage at x fall early on purpose.

| Figure (bench name) | typ | slow_hot | First cut, typ |
|---|---|---|---|
| y input resistance (rin_ohm) | 355 ohm | 451 ohm | 487 ohm |
| y pole (y_ghz) | 3.71 GHz | 2.94 GHz | 2.0 GHz |
| y-to-z transimpedance (zt_ohm) | 1103 ohm | 1183 ohm | |
| y-to-z -3 dB, y and z together (zt_ghz) | 2.69 GHz | 2.24 GHz | 0.7 GHz |
| Follower voltage gain, x over z (follower_gain) | 0.45 | 0.42 | 0.46 |
| Follower -3 dB, output current per z volt (follower_ghz) | 5.01 GHz | 3.70 GHz | |
| Current returned to n per y current (conveyor_gain) | 1.83 | 1.71 | |
| Its -3 dB frequency (conveyor_ghz) | 2.36 GHz | 1.92 GHz | |
| The same, cancellation off (conveyor_off_gain) | 0.017 | 0.024 | |

The poles are still below the plan's 5 GHz at typical and 4 GHz at slow_hot. The y pole is the lowest, and raising it further needs either a smaller C1 with more transimpedance behind it, which lowers the z pole, or more y current, which costs gain (see below). In the whole stage the bandwidth is 1.83 GHz at typical and 1.59 GHz at slow_hot, from `signoff sim signoff/norvic.toml ac cancel vcii --corner <corner> -j 2 --out build/sim-vcii` on the schematic. The figures of every corner are in the table under "Conveyor at the corners".

## Gain lost to the conveyor's output conductance

The first rebuilt cell ran its y branch at 370 uA and gave 10.88 dB of gain at slow_hot against 11.67 dB for the first cut. Removing the y1 copy from nb restored 0.85 dB, and lengthening the mirror to 0.2 um did not help. At rest each cell adds about 0.14 mS through the y1 copy's drain and 0.14 mS through the follower's drain to an output whose own conductance is near 1.9 mS, and the extra DC it draws pushes the CMFB-controlled loads to a higher current. The y branch now runs at 300 uA, which still covers the 173 uA that C1 takes on a full data edge, and R3 was raised from 200 to 270 ohm. The gain at slow_hot is 11.17 dB. The conveyor still costs about 0.5 dB of gain at slow_hot, and a cascode on the y1 copy and the follower drains would recover it once the output common mode is raised and gives it room.

## Follower bias shared with the z reference

In the first cut each follower's gate took its DC from zr, the node held by a 50 uA replica that also took the z node's DC error through R2. The followers ran from 235 to 339 uA over the corners and spread by 13 % sigma over mismatch, and at the eye's peaks at slow_cold the z-node PMOS source left saturation. Each follower now has its own bias: a 50 uA PMOS source feeds a replica of two follower fingers over five times R3, and the follower gate returns to that replica through R4. R2 no longer has a reference node of its own, since it returns to vdd.

## Saturation margin of the y source at slow_cold

With M1 biased straight from vbp, at the density of the 2 um reference unit, the y node sits near 0.70 V at slow_cold and M1 kept only 29 mV of margin at the eye's peaks. A local PMOS diode (M11, fed with 50 uA by M10 from the gate of the NMOS unit at vbn) now biases M1 at two thirds of that density. A first try with 0.13 um PMOS devices at the same width gave the margin but lost 0.15 GHz of bandwidth, because the short device's output conductance at y takes part of the C1 current away from the mirror. The local gate node also needs its own capacitor to vdd (C9): without it, y couples into the gate of M1 through its overlap capacitance and the bandwidth fell by 0.1 GHz.

## Neutralising capacitor across the follower

A 24 fF capacitor from nb to the follower gate cancelled the follower's gate-drain overlap and cut the capacitance with cancellation off by about 30 fF per output. Below the coupling corner of the follower gate, however, it raised the cancellation ratio to 1.79 at 20 MHz, so it was removed.

## Conveyor saturation margins

The eye testbench prints the saturation margin of every conveyor device that must stay saturated (M1, M3, M4, M7, M8, M10), as the worse of the two cells over the whole pattern, and their minimum as sat_min_mv. The margins are computed from node voltages that are labelled in the cell, so the testbench will run unchanged on an extracted core provided the nets y, z, zs, x, g, gb and pd keep their labels. Vdsat is taken as Vgs - Vth + 2kT/q, where Vth is the gate voltage of a reference device of the same type and length at 150 nA times W/L, placed in the testbench on its own supply. The body effect is left out. At the schematic's operating point this estimate exceeds the model's own Vdsat by 30 to 60 mV for the short devices and by about 130 mV for the long M10, so the printed margins are pessimistic. M2 and M9 are diode-connected and M6 is a switch, so they are not listed.

From `signoff sim signoff/norvic.toml eye startup --corner <corner> -j 2 --out build/sim-vcii`, on the schematic:

| Figure | typ | slow_cold |
|---|---|---|
| M1, y source (sat_m1_mv) | 238 mV | 102 mV |
| M3, z copy (sat_m3_mv) | 396 mV | 366 mV |
| M4, y1 copy (sat_m4_mv) | 278 mV | 243 mV |
| M7, follower (sat_m7_mv) | 152 mV | 77 mV |
| M8, follower bias source (sat_m8_mv) | 138 mV | -32 mV |
| M10, local reference (sat_m10_mv) | 119 mV | -1 mV |
| Eye ratio | 0.984 | 0.979 |
| Power | 5.86 mW | 4.50 mW |
| Start-up and cancel_en toggle (settled) | 1 | 1 |

The power at typical is 1.06 mW above the first cut's 4.80 mW. M8 and M10 became long (0.8 um and 1.2 um) to cut the offset, and at slow_cold they no longer keep 50 mV. By the model's own Vdsat at the operating point, M10 keeps about 130 mV and M8 about 25 mV, so M10's printed figure is the estimate's pessimism and M8 is a real miss. A shorter M8 at the same area, or a lower follower gate level, is the next step.

## Conveyor at the corners

From `signoff sim signoff/norvic.toml ac cancel vcii --corner <corner> -j 2 --out build/sim-vcii`, on the schematic with the first cut's gain stage, CMFB and bias. The mismatch columns are the 20 samples that the ac bench runs at each corner.

| Corner | Gain | Bandwidth | Peaking | Peaking, worst sample | Bandwidth, cancellation off | Ratio (worst, 20 MHz to 5 GHz) | Conveyor -3 dB |
|---|---|---|---|---|---|---|---|
| typ | 12.33 dB | 1.83 GHz | 0.36 dB | 0.58 dB | 0.91 GHz | 0.56 | 2.36 GHz |
| slow_hot | 11.17 dB | 1.59 GHz | 0.56 dB | 0.77 dB | 0.83 GHz | 0.57 | 1.92 GHz |
| slow_cold | 12.45 dB | 1.79 GHz | 0.86 dB | 1.23 dB | 0.84 GHz | 0.62 | 2.29 GHz |
| fast_cold | 12.75 dB | 2.10 GHz | 0.09 dB | 0.30 dB | 1.05 GHz | 0.53 | 2.77 GHz |
| fast_hot | 8.64 dB | 1.99 GHz | 0 dB | 0.09 dB | 1.23 GHz | 0.43 | 2.06 GHz |

The step settles at every corner and in every sample. The gain row is judged without mismatch, but the 20 samples at slow_hot reach down to 10.93 dB. The gain at fast_hot misses the specification's 11 dB, as it did in the first cut (9.21 dB in the same scratch setup), because the input pair leaves saturation there. The conveyor lowers it by a further 0.57 dB. In plain ngspice runs of an earlier sizing of this cell, raising vcm to 0.65 vdd recovered about a third of that loss. With cancellation off the output capacitance is 351 to 363 fF against 248 fF in the first cut, because the larger follower and y1 copy put more drain and overlap capacitance on the outputs, so the bandwidth with cancellation off fell from 1.14 to 0.91 GHz at typical.

## Offset sigma of 5.1 mV from the local references

With M10 (2 um by 0.3 um) and M11 (3 um by 0.2 um) as short as the reference units, the offset testbench gave 5.06 mV of sigma over 30 samples against the 4 mV limit and the first cut's 3.18 mV. Unlike vbp, which both cells share, each cell's local reference has its own mismatch, and its error moves the follower's DC on one output and the y1 copy's DC on the other. M10 is now 4 um by 1.2 um, M11 9 um by 0.8 um and M8 18 um by 0.8 um, and the follower replica has two fingers. The sigma is 3.91 mV over 30 samples (`signoff sim signoff/norvic.toml offset --corner typ --samples 30 -j 2 --out build/sim-vcii`, schematic), which meets the limit with little room. Because the long M10 does not track the short unit it copies, the local reference carries 49 uA at typical, 51 uA at slow_cold and 64 uA at fast_cold, so the y branch runs from 239 uA (slow_cold) to 359 uA (fast_cold).
