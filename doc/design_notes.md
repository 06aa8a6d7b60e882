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

## Gain check blind to its own threshold

The first gain-check bench ran channel 01 (must pass) and channel 10 (must fail). Both answers stay right for any threshold between 0 dB and the part's gain, so a reference step built at half size, which puts the threshold at 3 dB, still gave 0 errors at every corner. The bench now runs four checks in one transient with the controller in co-simulation:

| Check | Channel | Load across the outputs | Right answer |
|---|---|---|---|
| 1 | 01 | none | pass |
| 2 | 10 | 2 kohm calibration load | fail |
| 3 | 01 | set for 10 dB | pass |
| 4 | 01 | set for 8 dB | fail |

The differential gain is measured in each check from outp, outn and the gate nodes just before tst_hold and just before comp_clk. Because A = gm (Rout || R/2), the open gain and the gain under the calibration load give the resistor for any lower target. The load is a bench resistor (rgain), never a device of the IP. d_cosim runs only in the first analysis of a deck, so the load is changed with alter at a `stop when` breakpoint after each check has ended (the tester raises one ended flag per check) and the transient continues with `resume`. The printed errors figure counts every wrong or missing decision and every lowered gain more than 0.5 dB from its target.

The figures below come from `signoff sim signoff/norvic.toml gaincheck --corner CORNER -j 2 --out build/sim-gaincheck-CORNER` on the schematic, with the comparator sizes of the offset entry below.

| Corner | Open gain (dB) | 10 dB check (dB) | 8 dB check (dB) | Decisions, checks 1 to 4 | errors |
|---|---|---|---|---|---|
| typ | 12.88 | 10.00 | 7.99 | pass, fail, pass, fail | 0 |
| slow_hot | 12.11 | 10.00 | 7.99 | pass, fail, pass, pass | 1 |
| slow_cold | 12.89 | 9.99 | 7.99 | pass, fail, pass, fail | 0 |
| fast_cold | 12.97 | 10.00 | 7.99 | pass, fail, pass, fail | 0 |
| fast_hot | 10.88 | 10.00 | 8.00 | pass, fail, pass, fail | 0 |

A scratch copy of the design with the reference step built at half size (ladder R3 and R6 shortened to 1.31 um, R2 and R7 lengthened by 5.42 um so the other taps stay put) gave errors = 1 at all five corners, with the first comparator sizes and with the present ones, each time from the 8 dB check passing.

## 8 dB part passing at slow_hot

At slow_hot the 8 dB check passes. The comparator samples outp alone, so it takes any common-mode move of the outputs between the two samples as gain. Eight test-clock cycles after the inputs switch to the ladder taps, and again eight cycles after tst_pol flips, the output common mode is still settling (the test inputs sit at 0.75 vdd against 0.9 V in data mode, and the polarity flip kicks it). In the 8 dB check outp moved by 53.6 mV and outn by -35.6 mV, so the common mode rose by 9.0 mV between the samples, and the comparator's input at the decision was +2.1 mV where it should have been negative. A scratch copy of the controller with SETTLE_CYCLES raised to 16 gave outputs that moved by 71.7 and -71.2 mV in the open check, comparator inputs of +4.0 mV in the 10 dB check and -3.3 mV in the 8 dB check, and errors = 0 at slow_hot (scratch ngspice run of the bench's deck, 3.5 us transient). The fix lies in the controller's settle time or in faster common-mode settling of the core. With the half-density loads and the new conveyor the same fault showed as a failed 10 dB check at slow_hot and slow_cold (`signoff sim signoff/norvic.toml gaincheck --corner typ,fast_hot,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/sim-gc`, schematic). The controller now waits 16 test-clock cycles (160 ns at 100 MHz) before each sample, and the bench's transient is 3.5 us so that all four checks end inside it. Both slow corners then give errors = 0 (`signoff sim signoff/norvic.toml gaincheck --corner slow_hot,slow_cold --samples 0 -j 2`, schematic).

## Threshold step short at the sampling instants

In the gain-check bench the reference span (ref_hi minus ref_lo) read at the sampling instants is 53.1 mV at typ against the 56.4 mV meant, and 5 to 6% short at every corner (47.6 mV at slow_hot, 59.0 mV at fast_cold), which would put the threshold near 8.5 dB. The ladder itself is not the cause. An operating point of the ladder alone with tst_en high gives a reference span of 56.28 mV and an input span of 19.96 mV at typ (threshold 9.00 dB), and 50.25 mV and 17.77 mV at ss, 1.08 V, 95 C with slow passives (9.03 dB), from plain ngspice runs of build/xschem/norvic_ladder.spice with the kit's models. The shortfall is therefore in the taps' loading or settling inside the test block during the check, and its cause has not been found yet. The 10 dB and 8 dB checks still fall on the right sides at four corners, with the comparator's input at +3.9 and -3.5 mV at typ (scratch ngspice runs of the bench's deck with the inner nodes saved).

## Comparator offset sigma of 3.9 mV

The comparator's offset is measured by benches/gaincheck_comp.sp, which runs the cell alone through the controller's sequence and bisects the channel's step around the threshold step (10 steps from plus and minus 20 mV). Over 30 fixed-seed mismatch samples at typ the first sizes (input pair 8 um by 0.6 um, latch 4 um by 0.5 um, both with ng=2) gave 3.87 mV of sigma and 0.09 mV of mean, above the 3 mV that the gain-check budget allots to the comparator. The input pair is now 16 um by 1.2 um and the NMOS and PMOS latch devices 8 um by 1 um, all with ng=4, which gave 2.80 mV of sigma over the same seeds. The four-check bench then gave the decisions of the table above at every corner.

`make gaincheck_yield` runs the four-check bench and the offset bench over 30 fixed-seed mismatch samples at typ and fast_hot (`signoff sim benches/gaincheck_yield.toml BENCH --corner CORNER --samples 30 -j 2`) and prints the counts. A false fail is a sample in which channel 01 fails or channel 10 passes, as a production test would reject that part.

The result of `make gaincheck_yield YIELD_JOBS=3` (seeds 1 to 30, on the schematic of the core, with the 16-cycle settle time, C1 at 10 um and the 112 um series switches) follows. It took 13 minutes.

| Corner | False fails | 10 dB check failed | 8 dB check passed | Open gain (dB) | Comparator offset |
|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 13.60 to 14.15 | -0.53 mV mean, 2.80 mV sigma |
| fast_hot | 0 | 0 | 2 (seeds 5 and 27) | 11.95 to 12.29 | -0.35 mV mean, 3.08 mV sigma |

No sample failed a good part. The two 8 dB parts that pass at fast_hot mark the check's resolution, because the 1 dB between 8 dB and the threshold is only about 2 sigma of the comparator's offset. At fast_hot the comparator's offset sigma is still above its 3 mV share.


## Gain of 9.2 dB at fast_hot

At fast_hot (ff, 1.08 V, 95 C, bcs passives) the first cut gave 9.21 dB against the 11 dB row. vcm was 0.55 vdd, so the outputs sat at 0.60 V while the 0.9 V input common mode lifted the tail to 0.38 V, and the input pair had 0.22 V across it against a model Vdsat of 0.23 V. The loads ran at 0.67 V of Vsg with a Vdsat of 0.33 V, so raising vcm alone moved the triode from the pair to the loads. With vcm forced to 0.70 V in a scratch run the gain was 10.0 dB, and the pair and the loads together still took 1.6 mS of the 2.5 mS at each output.

vcm is now made beside the pair, from a divider between vdd and a replica of the pair's source (vsrc, two 2.3 um devices on gp and gn at the pair's density over two NMOS units), so vcm = vsrc + 0.42 (vdd - vsrc). The outputs then follow the tail, which moves with the input common mode and the NMOS threshold, and keep the pair and the loads at about equal margins over the corners. The pair is 60 um wide, the tail 2.4 mA, the shunt 3.8 kohm across, and the loads are split between a fixed part and a CMFB part. The gain is 14.65 dB at typ and 11.61 dB at fast_hot (`signoff sim signoff/norvic.toml ac`, schematic).

The saturation margin (Vds - Vdsat of the model) at the peaks of 105 mV per side is below 50 mV at slow_hot and fast_hot. At 1.08 V, vdd less the tail (0.30 V at slow_hot, 0.39 V at fast_hot) leaves 0.78 and 0.69 V for two Vdsat and the 210 mV swing, and the model keeps the pair's Vdsat above 0.17 V and the loads' above 0.22 V even at several times the present widths. Less DC through the loads (the conveyors draw about 0.55 mA per side from the outputs) is the remaining lever.

| Corner | Pair, at rest | Fixed load, at rest | Pair, low peak | Fixed load, high peak | CMFB load, high peak | Follower, low peak | Tail |
|---|---|---|---|---|---|---|---|
| typ | 194 mV | 186 mV | 79 mV | 81 mV | 138 mV | 303 mV | 100 mV |
| slow_hot | 132 mV | 104 mV | 15 mV | -1 mV | 61 mV | 242 mV | 56 mV |
| slow_cold | 195 mV | 201 mV | 80 mV | 96 mV | 157 mV | 260 mV | 79 mV |
| fast_cold | 252 mV | 270 mV | 137 mV | 165 mV | 215 mV | 368 mV | 141 mV |
| fast_hot | 84 mV | 49 mV | -36 mV | -56 mV | -9 mV | 271 mV | 130 mV |

The margins come from operating points of the schematic netlists in plain ngspice runs, with a DC differential input set for 210 mV of differential output.

## Error amplifier inputs in triode at the new vcm

With 45 % of each load under CMFB control, vctl sits at the controlled loads' gate level, 0.40 V at slow_hot and 0.48 V at fast_hot. The NMOS inputs at vcm (0.64 and 0.69 V) over a tail at the unit density of vbn (Vdsat near 0.2 V) did not fit under that, and in scratch runs the inputs were 50 to 90 mV into triode, the output common mode sat 6 to 10 mV low, and the loop gain at fast_hot was 24.6 dB. The error amplifier now runs at 25 uA from its own low-density tail reference (half a PMOS unit at vbp into a 12 um by 0.5 um diode), so its tail is saturated at slow_hot with about 0.15 V across it. The inputs are 1.5 um by 0.5 um, narrow enough to hold ctail below vctl, and the mirror is at the controlled loads' density, so the two input drains sit within 15 mV of each other.

## Longer error-amplifier inputs

To cut the output common-mode error in mismatch, the error amplifier's inputs were made 3 um by 1 um at the same W/L. The longer device's lower threshold put both inputs 42 to 48 mV into triode at fast_hot, the loop gain there fell to 27.2 dB, and the phase margin at fast_cold fell to 53.8 degrees (`signoff sim signoff/norvic.toml cmfb`, schematic). The inputs went back to 1.5 um by 0.5 um. Over 30 mismatch samples at typ the output common-mode error is at most 16.4 mV (sigma 5.0 mV), mostly from these inputs.

## Supply ripple on the output common mode

The first cut's 2.2 pF compensation capacitor held the controlled loads' gates to vss while their sources moved with vdd, and the output common mode moved by +8 dB of the supply ripple at 100 MHz. Both compensation capacitors now return to vdd. The psrr bench gives -6.3 dB at 100 MHz at typ and -5.0 to -8.0 dB over the five corners (worst at slow_hot). At low frequency the output common mode follows vdd by -7.5 dB, because vcm takes 0.42 of vdd through its divider on purpose.

## Offset sigma of 5.6 mV

Thirty mismatch samples of the offset bench at typ give 5.61 mV of sigma against the 4 mV row (`signoff sim signoff/norvic.toml offset --samples 30`, schematic mismatch). The same run of the cut before the new common-mode law gives 10.56 mV. Scratch runs with mismatch switched off per cell (mm_ok=0) over 12 draws give 6.7 mV of sigma from the two conveyors alone, 2.4 mV from the gain stage alone, and nothing measurable from the CMFB and the bias block. The conveyors' DC current errors, which land on the outputs, are therefore the part to fix. This is not fixed here.

## Conveyor poles near 1 GHz

One VCII- cell probed alone at typical had its y-to-z transimpedance 3 dB down near 0.7 GHz, a y input of 487 ohm with a 2.0 GHz corner, and about 110 fF on z against R2's 1.56 kohm. Most of the z capacitance was the 20 um cancel_en switch across R2, the 10 um PMOS source and the coupling capacitor's plate, and the y pole was set by C1 and three mirror gates on the diode's 1/gm. Cancellation moved the stage's bandwidth only from 1.15 to 1.48 GHz.

The cell was rebuilt as follows:

- R2 returns z to vdd and carries the z copy's DC itself, so no PMOS source and no reference node load z. The drop across R2 moves z, but the follower gate is AC-coupled and never sees it.
- The cancel_en switch sits in the source of the z copy (M6). With cancellation off the copy carries no current, z rests at vdd and no signal reaches the follower, while the y1 copy and the follower keep their DC, so the currents drawn from the outputs do not change between the modes. The switch loads no signal node.
- C1 is 96 fF instead of 120 fF, and the y branch runs at 300 uA, so the y input is faster. The follower runs at about 500 uA with R3 at 270 ohm, and a 216 fF capacitor across R3 places a zero near 2.8 GHz that offsets part of the lag of the y and z poles.
- The follower gate takes its DC through a 31 kohm rppd from its own replica, and the coupling capacitor is 384 fF with its bottom plate on z, so neither the resistor nor the plate cuts the coupling ratio.

A common-gate y input was considered and not built. Its input resistance is 1/gm of the common-gate device, which at the same current is no lower than the diode's, so it only separates C1 from the mirror gates, and the y pole stays set by C1 and the input device's gm.

The poles of one cell come from the conveyor testbench (`signoff sim signoff/norvic.toml vcii --corner typ -j 2 --out build/sim-vcii`, and the same at slow_hot), on the schematic. The cell is driven from 560 ohm with 210 fF per output, as in the core, and a test current is injected into y. The follower's corner is taken on its output current per volt at z, because the capacitor across R3 makes the voltage at x fall early on purpose.

| Figure (bench name) | typ | slow_hot | First cut, typ | Present cell, typ | Present cell, slow_hot |
|---|---|---|---|---|---|
| y input resistance (rin_ohm) | 355 ohm | 451 ohm | 487 ohm | 335 ohm | 413 ohm |
| y pole (y_ghz) | 3.71 GHz | 2.94 GHz | 2.0 GHz | 3.39 GHz | 2.74 GHz |
| y-to-z transimpedance (zt_ohm) | 1103 ohm | 1183 ohm | | 843 ohm | 886 ohm |
| y-to-z -3 dB, y and z together (zt_ghz) | 2.69 GHz | 2.24 GHz | 0.7 GHz | 2.55 GHz | 2.13 GHz |
| Follower voltage gain, x over z (follower_gain) | 0.45 | 0.42 | 0.46 | 0.45 | 0.43 |
| Follower -3 dB, output current per z volt (follower_ghz) | 5.01 GHz | 3.70 GHz | | above 50 GHz | above 50 GHz |
| Current returned to n per y current (conveyor_gain) | 1.83 | 1.71 | | 1.41 | 1.30 |
| Its -3 dB frequency (conveyor_ghz) | 2.36 GHz | 1.92 GHz | | 1.98 GHz | 1.64 GHz |
| The same, cancellation off (conveyor_off_gain) | 0.017 | 0.024 | | 0.021 | 0.031 |

The last two columns are the present cell, with C1 at 10 um, R2 at 4.5 um, the switched-off state of M13, M12 and M18, and no wire loads in the schematic (`signoff sim signoff/norvic.toml vcii --corner typ,slow_hot --samples 0 -j 2 --out build/sim-vcii3`, schematic). Without the wire load on x, the follower's output current per volt at z rises with frequency up to the end of the sweep, because of the zero across R3, so it has no corner below 50 GHz and the bench no longer prints one. The poles are still below the plan's 5 GHz at typical and 4 GHz at slow_hot. The y pole is the lowest, and raising it further needs either a smaller C1 with more transimpedance behind it, which lowers the z pole, or more y current, which costs gain (see below). In the whole stage the bandwidth is 1.83 GHz at typical and 1.59 GHz at slow_hot, from `signoff sim signoff/norvic.toml ac cancel vcii --corner <corner> -j 2 --out build/sim-vcii` on the schematic. The figures of every corner are in the table under "Conveyor at the corners".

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

## Offset sigma of 5.1 mV from the local references (superseded)

With M10 (2 um by 0.3 um) and M11 (3 um by 0.2 um) as short as the reference units, the offset testbench gave 5.06 mV of sigma over 30 samples against the 4 mV limit and the first cut's 3.18 mV. Unlike vbp, which both cells share, each cell's local reference has its own mismatch, and its error moves the follower's DC on one output and the y1 copy's DC on the other. M10 is now 4 um by 1.2 um, M11 9 um by 0.8 um and M8 18 um by 0.8 um, and the follower replica has two fingers. The sigma is 3.91 mV over 30 samples (`signoff sim signoff/norvic.toml offset --corner typ --samples 30 -j 2 --out build/sim-vcii`, schematic), which meets the limit with little room. That sizing was replaced with the conveyor's off state (next sections), with M10 and M11 at the units' lengths again, and the sigma is now 3.93 mV. Because the long M10 does not track the short unit it copies, the local reference carries 49 uA at typical, 51 uA at slow_cold and 64 uA at fast_cold, so the y branch runs from 239 uA (slow_cold) to 359 uA (fast_cold).

## Saturation margins of the gain stage at 1.08 V

The eye testbench prints the margins of the input pair (sat_pair_mv), the fixed loads (sat_load_mv), the CMFB-controlled loads (sat_ctl_load_mv) and the tail (sat_tail_mv), each as the worse side over the whole pattern. They use the conveyors' estimate, Vds less (Vgs - Vth + 2kT/q), from the labelled nets tail, gp, gn, ibl and vctl. The pair's Vth comes from a reference device whose source is driven to the tail voltage, so the body effect is included. Against the model's own Vdsat at static peaks of 105 mV a side, the estimate is within 25 mV for the pair and 25 to 35 mV optimistic for the low-density loads, although the pattern's peaks are a little larger than the static ones. For the tail (L = 0.3 um, strong inversion) it is about 100 mV pessimistic, so the tail has no row. The rows pair_saturation, load_saturation and cmfb_load_saturation require 50 mV at every corner.

The loads now run at half their first density. The load unit M12 is 4 um for its 50 uA, the fixed part is 17 units (68 um) and the controlled part 92 um, so the loads carry 12 to 13 uA/um. vcm takes 0.46 of vdd - vsrc instead of 0.42, which moves about 25 mV from the loads' margin to the pair's. The figures come from `signoff sim signoff/norvic.toml ac cancel cmfb startup eye --corner CORNER --samples 0 -j 2`, on the schematic. The first figure of each pair is the combined design before this change (its gain and bandwidth at slow_hot, slow_cold and fast_cold from the scratch runs below, which match `signoff sim` at typ and fast_hot).

| Corner | Pair | Fixed load | Controlled load | Tail | Gain | Bandwidth |
|---|---|---|---|---|---|---|
| typ | -32 / 7 mV | -21 / 43 mV | 19 / 52 mV | 8 / 10 mV | 13.96 / 14.05 dB | 1.76 / 1.48 GHz |
| slow_hot | -88 / -54 mV | -96 / -27 mV | -32 / 2 mV | -52 / -50 mV | 12.65 / 12.97 dB | 1.58 / 1.32 GHz |
| slow_cold | -27 / 7 mV | 3 / 53 mV | 38 / 80 mV | 6 / 8 mV | not run / 14.55 dB | not run / 1.39 GHz |
| fast_cold | 32 / 73 mV | 65 / 119 mV | 83 / 115 mV | 66 / 68 mV | not run / 14.58 dB | not run / 1.63 GHz |
| fast_hot | not run / -79 mV | not run / -61 mV | not run / -54 mV | not run / 30 mV | 11.06 / 11.42 dB | 1.83 / 1.56 GHz |

The second figure of each pair comes from the run with the new conveyor of the next sections as well (`signoff sim signoff/norvic.toml ac cmfb startup eye cancel --corner typ,fast_hot,slow_hot,slow_cold,fast_cold --samples 0 -j 8 --out build/sim-a`, schematic). The conveyor's lower bandwidth at typ is the price of its switched-off state (see "Cancellation switched off without a common-mode step").

The margin of 50 mV cannot be had at slow_hot and fast_hot with a 0.9 V input common mode. Under the estimate, the pair's margin is Vd - Vg + Vth - 2kT/q and does not depend on the pair's width or current, and the load's is vdd - Vd - (Vsg - |Vthp|) - 2kT/q. Their sum at the opposite peaks of one output is

vdd - (peak-to-peak swing of one output) - Vg + Vth - (Vsg - |Vthp|) - 4kT/q.

At fast_hot, with vdd = 1.08 V, 173 mV of swing, Vg = 0.925 V at the peak, Vth = 0.284 V (at the tail's 0.39 V of source voltage) and 4kT/q = 127 mV, this is 139 mV less the loads' overdrive, and it must reach 100 mV. The loads would need less than 40 mV of overdrive above the threshold current of 0.75 uA/um, about 2 uA/um, which is about 1 mm of PMOS per output against 160 um now. That adds roughly 1 pF per output against the 420 fF that sets the present bandwidth. At slow_hot the same sum is 200 mV less the overdrive (Vth = 0.380 V, 206 mV of swing). Raising vcm moves margin from the loads to the pair at about one to one, and widening the pair lifts the tail by as much as it lowers the pair's overdrive. The remaining levers are less DC through the loads (the conveyors draw 0.8 to 1.1 mA from each output) or a lower input common mode at the gate of the pair.

Scratch attempts, from plain ngspice operating points of the schematic netlists at a static differential output of 210 mV, with the model's own Vdsat (pair, fixed load and controlled load margins in mV):

| Attempt | typ | slow_hot | fast_hot | Gain, typ and fast_hot | Bandwidth, typ |
|---|---|---|---|---|---|
| Combined design | -25, -5, 19 | -81, -79, -43 | -132, -127, -104 | 13.95, 11.06 dB | 1.76 GHz |
| Pair 120 um | -41, -3, 18 | -97, -73, -40 | -144, -119, -98 | 15.05, 12.10 dB | 1.45 GHz |
| Loads twice as wide, unit unchanged | -9, -24, 134 | -61, -106, 65 | -107, -162, -11 | 13.80, 10.66 dB | 1.53 GHz |
| Loads and unit at two thirds of the density | -21, 26, 54 | -75, -50, -10 | -120, -101, -73 | 13.97, 11.41 dB | 1.62 GHz |
| Loads and unit at half the density, vcm 0.42 | -19, 47, 75 | -72, -29, 10 | -114, -82, -52 | 13.96, 11.61 dB | 1.50 GHz |
| The same, vcm 0.50 | 45, -17, 4 | -15, -86, -55 | -62, -135, -117 | 13.84, 11.22 dB | 1.53 GHz |
| The same, vcm 0.55 | 92, -56, -40 | 27, -122, -98 | -31, -173, -169 | 13.55, 10.23 dB | 1.58 GHz |
| Half density, fixed part 23 units, vcm 0.46 | 6, 21, 21 | -52, -50, -35 | -101, -95, -94 | 13.97, 11.50 dB | 1.59 GHz |

With the loads twice as wide and the unit unchanged, the fixed part took 1.61 mA and the controlled part 0.22 mA, so the common-mode loop was left without range. The sum of the pair's and the fixed load's margins at fast_hot stays between -263 and -196 mV in every attempt.

## Output common-mode error of 3 to 4.6 mV

The cmfb testbench gave 3.1 to 4.6 mV of output common-mode error at every corner and 28.1 dB of loop gain at fast_hot for the combined design, against 2 mV and 30 dB. The design notes had assumed 43 to 50 % of the load current under CMFB control, but the conveyors' DC made it 51 to 58 %, and the controlled loads' density moved with the conveyors' current over the corners while the error amplifier's mirror stayed at 16.7 uA/um. The error amplifier's two input drains then sat apart by a different amount at each corner.

After the loads were halved in density, a controlled share of about 40 % (23 fixed units) still gave 2.4 to 2.7 mV at slow_cold and fast_hot, because the controlled current then swings by 16 % over the corners while the mirror's stays at 12.5 uA. The fixed part is now 17 units, the controlled part carries 53 to 60 % of the load current, and the mirror devices are 0.95 um (13 uA/um). The error changes sign between slow_cold and fast_hot as the mirror's width changes (0.85 um gave 1.8 and 4.7 mV, 1.15 um gave 3.9 and 1.2 mV), so the width sits between. Mirror devices of 0.3 um and 0.4 um, inputs of 2 um, a 16 um tail and an error amplifier at 50 uA with a 2 um mirror did not narrow that spread, and the last cut the phase margin at fast_cold to 51.7 degrees.

| Corner | CM error | Loop gain | Phase margin | Controlled share |
|---|---|---|---|---|
| typ | 0.28 mV | 40.8 dB | 70.4 deg | 55.7 % |
| slow_hot | 0.15 mV | 36.8 dB | 76.9 deg | 52.2 % |
| slow_cold | 0.75 mV | 42.0 dB | 70.5 deg | 51.1 % |
| fast_cold | 0.23 mV | 43.6 dB | 64.4 deg | 58.2 % |
| fast_hot | 1.15 mV | 33.0 dB | 78.0 deg | 56.0 % |

## Load reference drop

A review built from a written description found that R3 of the load unit set nothing at DC. In the schematic the bias block draws ibl from the vbl end of R3, away from M12's drain, so the 50 uA crosses R3. In a scratch operating point at typ of the combined design, M12 had 0.75 V of Vsg and 0.52 V of Vsd, a drop of 0.23 V across R3.

## Cancellation switched off without a common-mode step

A review of the new conveyor found that switching cancel_en moved the output common mode by -360 and +279 mV for about 25 ns. The switch then only opened the z copy's source, so z rose from 0.67 V to 1.2 V through R2 and the step crossed C5 onto the follower's gate. Now a PMOS switch M13 (12 um) ties zs to z when cancel_en is low. That cuts M3 off and turns on M18, whose gate is zs, and M12, biased from its own small diode M17 at yr, carries R2's DC in M3's place. z and the follower's gate keep their level without any inverter delay. M10, M11 and M8 are again at the units' lengths (0.3 um for M10, 0.2 um for M11 and M8), with M10 at two units, so that the local reference tracks the unit over the corners.

In `signoff sim signoff/norvic.toml ac cmfb startup eye cancel --corner typ,fast_hot,slow_hot,slow_cold,fast_cold --samples 0 -j 8 --out build/sim-a` (schematic), the output common mode moves at most 20 to 45 mV after either edge at four corners and 50.1 mV at fast_cold, against a row of 50 mV of the project's own (cancel_toggle_cm_step), which stays pending. The offset testbench gives 3.93 mV of sigma over 30 samples at typ (`signoff sim signoff/norvic.toml offset --corner typ --samples 30 -j 8 --out build/sim-off`, schematic), against 4 mV. The conveyor's bench at typ gives the y-to-z transimpedance 3 dB down at 2.27 GHz, the y input at 3.71 GHz and the follower at 4.02 GHz (`signoff sim signoff/norvic.toml vcii --corner typ,fast_cold --samples 0 -j 2 --out build/sim-v`, schematic).

The stage's bandwidth is 1.32 GHz at slow_hot and 1.48 GHz at typ. Cutting the conveyor's bias branches to save power (the follower's gate bias to 50 uA with its replica halved, the yr diode to 25 uA) saved 0.34 mW at fast_cold and changed the bandwidth by less than 0.01 GHz; doubling R2 with a half-size z copy saved more current but dropped the z pole from 2.27 to 1.52 GHz and the slow_hot bandwidth to 1.11 GHz. Neither was kept: the power row is judged at typ, where the stage draws 7.25 mW against 8.5 mW.

## Crossings

Each block's shortest testbench was run once, outside CI, at four crossings that the locked corners leave out: ss with the fast passives (ss_bcs, 1.08 V, 95 C), ff with the slow passives (ff_wcs, 1.32 V, -40 C), tt at 1.08 V and 95 C (tt_low_hot) and ss at 1.32 V and -40 C with the slow passives (ss_high_cold). The command was `make crossings CROSSINGS_JOBS=2`, which runs `signoff sim benches/crossings.toml ac cmfb cancel vcii startup gaincheck --corner ss_bcs,ff_wcs,tt_low_hot,ss_high_cold --samples 0 -j 2 --out build/crossings` on the schematic. It took 2 minutes.

| Figure | ss_bcs | ff_wcs | tt_low_hot | ss_high_cold | Limit |
|---|---|---|---|---|---|
| Gain | 12.42 dB | 15.30 dB | 12.16 dB | 15.58 dB | at least 11 dB |
| Bandwidth, cancellation on | 1.28 GHz | 1.69 GHz | 1.43 GHz | 1.53 GHz | at least 1.2 GHz |
| Peaking | 0 dB | 0.21 dB | 0 dB | 0.20 dB | at most 1.5 dB |
| Settled 20 mV step | 1 | 1 | 1 | 1 | 1 |
| Cancellation ratio, worst in band | 0.34 | 0.53 | 0.39 | 0.54 | at most 0.99 |
| CMFB phase margin | 75.9 deg | 64.5 deg | 77.4 deg | 65.7 deg | at least 55 deg |
| CMFB loop gain | 36.8 dB | 43.7 dB | 35.0 dB | 44.6 dB | at least 30 dB |
| Output common-mode error | 0.39 mV | 0.34 mV | 0.71 mV | 1.23 mV | at most 2 mV |
| Start-up settled | 1 | 1 | 1 | 1 | 1 |
| Common-mode step at a cancel_en edge | 33.3 mV | 41.6 mV | 32.3 mV | 53.3 mV | at most 50 mV |
| Gain check errors | 0 | 0 | 0 | 0 | 0 |
| Conveyor transimpedance corner | 2.08 GHz | 2.42 GHz | 2.07 GHz | 2.34 GHz | |
| Conveyor follower gain | 0.38 | 0.51 | 0.41 | 0.50 | |

Every locked row holds at the crossings. The bandwidth is lowest at ss_bcs, where the fast passives lower the conveyor's R2 and with it the negative capacitance. The common-mode step after a cancel_en edge misses the project's own 50 mV row at ss_high_cold as it does at fast_cold, and the row stays in signoff/pending. The eye at fast and hot at 1.08 V (review finding R11) is now run at fast_hot, one of the locked corners.

The crossings were run again on the drawn core after the conveyor change for the slow corners (`make crossings`, extracted core with the bias and test blocks on the schematic):

| Figure | ss_bcs | ff_wcs | tt_low_hot | ss_high_cold | Limit |
|---|---|---|---|---|---|
| Gain | 12.56 dB | 15.38 dB | 12.23 dB | 15.69 dB | at least 11 dB |
| Bandwidth, cancellation on | 1.16 GHz | 1.80 GHz | 1.35 GHz | 1.59 GHz | at least 1.2 GHz |
| Peaking | 0 dB | 1.27 dB | 0 dB | 1.09 dB | at most 1.5 dB |
| Settled 20 mV step | 1 | 1 | 1 | 1 | 1 |
| Cancellation ratio, worst in band | 0.36 | 0.66 | 0.44 | 0.66 | at most 0.99 |
| CMFB phase margin | 75.6 deg | 64.3 deg | 77.2 deg | 65.4 deg | at least 55 deg |
| CMFB loop gain | 36.7 dB | 43.6 dB | 34.8 dB | 44.5 dB | at least 30 dB |
| Output common-mode error | 0.43 mV | 0.49 mV | 0.65 mV | 1.32 mV | at most 2 mV |
| Start-up settled | 1 | 1 | 1 | 1 | 1 |
| Common-mode step at a cancel_en edge | 101 mV | 144 mV | 98 mV | 145 mV | at most 50 mV |
| Gain check errors | 0 | 0 | 0 | 0 | 0 |

The bandwidth misses 1.2 GHz at ss_bcs, slow devices at 1.08 V and 95 C with the fast passives. There the cancellation ratio falls to 0.36, because the fast rppd lowers R2 and the lower MIM capacitance lowers C1, while the slow devices leave the follower's gain low. At ff_wcs and ss_high_cold the same spread gives a ratio of 0.66 and up to 1.27 dB of peaking, so more cancellation for ss_bcs alone would run the other crossings towards the peaking limit. A ratio that tracks the passives (for example R3 and C1 of kinds that move with R2) would be the fix, and it is not built. The case stands in signoff/pending under the project's own key bandwidth_ss_bcs. The cancel_en step misses its own row at every crossing, as at the locked corners.

## Bandwidth lost to the drawn wiring

The schematic carried 8 fF of wire load per output and 2 fF on each conveyor node. The first drawn gain stage put 104 fF on each output (35.5 fF to vdd, 29.3 fF to the tail, 13.4 fF to the other output), and with it alone extracted the bandwidth at slow_hot fell from 1.32 to 0.97 GHz. The first drawn conveyor put 19.4 fF on y, 22.2 fF on z and 14.6 fF on g, where the schematic had 2 fF each. The attempts so far, each at slow_hot from `signoff sim` of the ac bench with the named cells extracted (scratch configurations that list the drawn leaf cells with their layouts):

| Attempt | Bandwidth at slow_hot | Bandwidth with cancellation off | Worst peaking |
|---|---|---|---|
| First gain stage drawn, conveyor on the schematic | 0.97 GHz | 0.60 GHz | 0 dB |
| Gain stage redrawn (41 fF per output, loads over the pair, output spines on Metal5), first conveyor drawn | 0.97 GHz | 0.67 GHz | 0 dB |
| The same, C1 10 um square | 1.04 GHz | 0.66 GHz | 1.11 dB at slow_cold |
| The same, C1 10 um square and R2 4.5 um long | 1.04 GHz | 0.66 GHz | 0.32 dB at slow_cold |
| The same, C1 11 um square and R2 4.5 um long | 1.06 GHz | 0.65 GHz | 0.97 dB at slow_cold |
| C1 12 um square, R2 6.4 um, first gain stage | 1.15 GHz | 0.58 GHz | 3.28 dB at slow_cold |

The redrawn gain stage lifted the bandwidth with cancellation off by 11 %, but the drawn conveyor took all of it back with cancellation on, because its z pole (R2 against z's capacitance) moved from 2.3 GHz towards 1.5 GHz and the negative capacitance fades with it. A larger C1 raises the low-frequency cancellation, but the conveyor's delay then turns the extra cancellation into peaking. A lower R2 moves the z pole up and takes back most of that peaking. The design now has C1 10 um square and R2 4.5 um long. Widening the data path's series switches from 56 to 112 um raised the schematic's bandwidth at slow_hot from 1.36 to 1.40 GHz (scratch `signoff sim signoff/norvic.toml ac --corner slow_hot`, with the switches edited in the leaf netlist).

## The drawn core

layout/norvic_core.tcl draws the core in Magic from the kit's device generators and writes build/layout/norvic_core.gds (`make layout`). The gain stage sits on the core's vertical axis with its loads directly over the input pair, the CMFB is centred above it, and the two conveyor bodies sit left and right, the right one mirrored about the axis. Both C1 are drawn at the core level in the same orientation, just under their conveyors' pin ends. The core is 157.7 by 173.0 um.

| Block | Matching |
|---|---|
| Input pair | two rows, dummy, A B B A, dummy over dummy, B A A B, dummy, five 3 um fingers a unit, a common centroid in two dimensions |
| Tail | one row under the pair with the reference M8 in its centre and the vcm replicas at its ends |
| Loads | fixed and controlled parts each in two interdigitated rows of two-finger units with end dummies, all in one orientation |
| Shunt | a serpentine of rsil segments at a 1 um pitch under the pair, with mid at its centre |
| Conveyor mirror | M2, M3, M4 as M2 M3 M4 M4 M3 M2 with end dummies on one gate bar, each M3 unit with four fingers against two |
| Conveyor PMOS | M1, M8, M11, M16 in one row and one orientation under the rail, with end dummies |
| CMFB | inputs and mirror in ABBA with dummies, tail and its reference interleaved about the axis, sense resistors side by side |

Every NMOS row has its own substrate-tie rail, every n-well its tie strip, and no metal other than the capacitor plates is wider than 2.5 um. The outputs cross inside the gain stage on its own output tracks, so the core adds only about 8 fF of wiring to each. In the extracted core (`signoff extract signoff/norvic.toml norvic_core`) outp carries 64.2 fF and outn 64.8 fF of wiring capacitance, of which 20 fF is to vdd and 12 fF to vss. Each conveyor's y carries 18.0 fF, z 18.7 fF and g 10.0 fF. Contacts cover half of each strip of the pair and load units, which saved about 13 fF a side against full coverage, at a few ohms of extra source and drain resistance that a capacitance-only extraction does not show.

The drawn core as merged, with C1 at 10 um, R2 at 4.5 um and the 112 um series switches, gives 1.29 GHz at typ, 1.13 GHz at slow_hot, 1.19 GHz at slow_cold, 1.44 GHz at fast_cold and 1.35 GHz at fast_hot, with at most 0.33 dB of peaking (`signoff run signoff/norvic.toml`, extracted core with the bias and test blocks on the schematic). The bandwidth row therefore stayed in signoff/pending until the conveyor was changed (next section). Two further attempts in scratch runs were not kept. A C1 of 11 or 12 um with R2 at 3.5 to 4.5 um gained at most 2 % at slow_hot for up to 1.6 dB of peaking at slow_cold. Controlled loads of 60 um instead of 92 um (the fixed part unchanged) gained 5 % at slow_hot with the gain stage and conveyors extracted, but on the schematic of the cmfb testbench they put the error amplifier's mirror out of balance, so the output common-mode error rose to 4 to 11 mV and the CMFB loop gain at fast_hot to 25 dB, and a mirror of 0.7 um brought the error back only to 4.2 mV. The remaining levers are a faster conveyor (more current in y and in the follower, within the 1.2 mW left under the power limit at typ) and less device capacitance on the outputs.

## Bandwidth at the slow corners

With the drawn core as merged, the bandwidth missed 1.2 GHz at slow_hot (1.13 GHz) and slow_cold (1.19 GHz). The model's sensitivities named the y pole as the bottleneck, but in the transistors a faster y branch gained little. Half as much again current in the y branch raised the bandwidth at slow_hot by only 2 % and cost 0.3 to 0.5 dB of gain, because the y1 copy then draws more DC from each output. Removing the drawn wiring of one conveyor node at a time in the extracted netlist showed where the delay sits: 4.5 % more bandwidth at slow_hot without the wiring on z, 2.8 % on y and 2.7 % on g. More cancellation through a larger C1 or R2 turned into peaking before it gave bandwidth. The z pole (R2 against about 75 fF on z) and the follower's transconductance were the levers that paid.

The conveyor was changed as follows:

- The z copy M3 is twice M2 (20 um, four fingers in each mirror unit) and R2 is halved to 2.1 um (about 0.6 kohm), so the y-to-z transimpedance is kept and the z pole doubles. In the model fit at slow_hot on the extracted core, F_Z rose from 2.25 to 3.95 GHz.
- R3 is 1.3 um (about 200 ohm) instead of 1.8 um, and R5 13.5 um instead of 16 um, so the follower keeps its bias (466 uA against 458 uA at slow_hot) and gives 17 % more current per volt at z (AF over R3 from 1.58 to 1.85 mS in the fit).
- C7 is 16 um square (380 fF) instead of 12 um, which puts the zero across R3 near 2.0 GHz and adds phase lead where the y pole lags.
- M13 is 4 um instead of 12 um. It only has to lift zs and the gate of M18, and its smaller zs junction and well load z less.
- M17 is half a finger of M2 (1.25 um), so M12 carries the doubled z copy's current with cancellation off and z keeps its level between the modes.

The z copy's extra current costs 0.6 mW at typ (7.88 mW against 7.28 mW). The conveyor body is 2.04 um wider, to hold the longer mirror row, with the R4 segments and the top-plate contact of C5 moved by as much, and C9's top-plate via is raised by 0.7 um to keep its Metal6 strap clear of the larger C7.

The attempts below are scratch runs of the ac testbench's own deck (from `signoff sim signoff/norvic.toml ac --corner CORNER --samples 0`) in plain ngspice, with device sizes edited in the extracted netlist of the merged core and its wiring unchanged, measured with `benches/measure.py ac`. A factor on a resistor or capacitor scales its width unless a length is given. The last two rows are `signoff sim signoff/norvic.toml ac cancel startup --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --samples 0` on the drawn core.

| Attempt | slow_hot | slow_cold | Peaking, worse of the two | Gain at slow_hot |
|---|---|---|---|---|
| Drawn core as merged | 1.127 GHz | 1.194 GHz | 0.33 dB | 13.09 dB |
| y branch at 1.5 times the current, M1 only | 1.149 GHz | 1.217 GHz | 0 dB | 12.78 dB |
| The same with M2, M3 and M4 1.5 times as wide | 1.146 GHz | 1.206 GHz | 0 dB | 12.62 dB |
| R2 1.25 times higher | 1.137 GHz | 1.202 GHz | 0.93 dB | 13.09 dB |
| C1 0.9 times / 1.1 times the area | 1.107 / 1.142 GHz | 1.171 / 1.210 GHz | 0.04 / 0.67 dB | 13.09 dB |
| Follower 0.67 times / 1.5 times as wide | 1.124 / 1.090 GHz | not run | 0.13 / 0.09 dB | 13.30 / 12.87 dB |
| M13 at a third, alone | 1.140 GHz | not run | 0.17 dB | 13.09 dB |
| z copy 1.5 times M2, R2 at two thirds | 1.179 GHz | 1.264 GHz | 0.30 dB | 13.09 dB |
| z copy twice M2, R2 halved | 1.185 GHz | 1.280 GHz | 0.20 dB | 13.09 dB |
| R3 at two thirds and C7 1.5 times, R5 holding the follower's bias | 1.182 GHz | 1.252 GHz | 1.12 dB | 12.99 dB |
| z copy 1.5 times, M13 at a third, R3 at three quarters, C7 1.33 times, C1 0.9 times, follower at 543 / 468 / 421 uA | 1.259 / 1.223 / 1.199 GHz | 1.351 / 1.314 / 1.288 GHz | 0.54 / 0.41 / 0.33 dB | 12.88 / 13.01 / 13.09 dB |
| z copy twice, R2 2.1 um, R3 1.3 um, R5 13.5 um, M13 4 um, M17 1.25 um, C7 12 um | 1.227 GHz | 1.321 GHz | 0.70 dB | 13.01 dB |
| The same, C7 14 um / 15 um | 1.253 / 1.268 GHz | 1.358 / 1.379 GHz | 0.65 / 0.63 dB | 13.01 dB |
| Drawn, C7 14 um | 1.220 GHz | 1.315 GHz | 0.38 dB | 13.01 dB |
| Drawn, C7 16 um (kept) | 1.249 GHz | 1.355 GHz | 0.33 dB | 13.01 dB |

More follower current bought much of the bandwidth in the rows that change it, but that current is drawn from the outputs, so the follower's bias was held near its old value. Between the first drawn variant and the kept one, scratch edits of the drawn netlist gave 1.234 GHz with C7 at 15 um, 1.249 GHz at 16 um, 1.238 GHz and 0.77 dB of peaking with C1 at 10.5 um, and 1.232 GHz with R3 another 15 % lower, all at slow_hot. A larger C7 adds bandwidth and takes peaking away, so it was chosen.

The kept variant on the extracted core, from the runs named below (`--samples 0` unless a count is given):

| Figure | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Gain | 14.15 dB | 13.01 dB | 14.67 dB | 14.77 dB | 11.52 dB |
| Bandwidth, cancellation on | 1.457 GHz | 1.249 GHz | 1.355 GHz | 1.653 GHz | 1.463 GHz |
| Peaking | 0.07 dB | 0.10 dB | 0.33 dB | 0 dB | 0 dB |
| Bandwidth, cancellation off | 0.75 GHz | 0.68 GHz | 0.69 GHz | 0.84 GHz | 0.91 GHz |
| Cancellation ratio, worst from 20 MHz to 5 GHz | 0.51 | 0.49 | 0.54 | 0.50 | 0.39 |
| Settled 20 mV step, start-up | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Common-mode move at a cancel_en edge | 121 mV | 101 mV | 109 mV | 139 mV | 96 mV |
| Model bandwidth error | 7.1 % | 5.7 % | 8.0 % | 7.6 % | 2.5 % |

The ac, cancel and startup figures come from the five-corner run above, the model's from `signoff sim signoff/norvic.toml model --corner CORNER`. The eye testbench (`signoff sim signoff/norvic.toml eye --corner typ,fast_hot -j 2 --samples 0`) gives 7.88 mW at typ and eye ratios of 0.982 at typ and 0.985 at fast_hot, with the gain stage's margins at fast_hot at -83, -64 and -57 mV for the pair, the fixed loads and the controlled loads (-84, -65 and -58 mV before). The offset sigma over 30 samples at typ is 2.99 mV (`signoff sim signoff/norvic.toml offset --corner typ -j 2`). The cmfb testbench (`signoff sim signoff/norvic.toml cmfb --corner typ,fast_cold,fast_hot --samples 0 -j 2`) gives at least 64.2 degrees of phase margin (fast_cold), 32.9 dB of loop gain (fast_hot) and at most 1.09 mV of common-mode error. Over 30 mismatch samples at typ and fast_cold the phase margin is at least 62.3 degrees and the common-mode error at most 16.3 mV (`signoff sim signoff/norvic.toml cmfb --corner typ,fast_cold --samples 30 -j 2`). Over the 20 mismatch samples at typ the worst peaking is 0.32 dB and every step settles (`signoff sim signoff/norvic.toml ac --corner typ --samples 20 -j 2`). At slow_hot, slow_cold and fast_cold the eye ratio is 0.980 to 0.986, and the gain stage's margins at slow_hot are -60, -32 and -3 mV (`signoff sim signoff/norvic.toml eye --corner slow_hot,slow_cold,fast_cold -j 2 --samples 0`). The gain check makes no wrong decision at any of the five corners (`signoff sim signoff/norvic.toml gaincheck --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --samples 0`). The common-mode move at a cancel_en edge is 139 mV at fast_cold against 162 mV before, and its row stays pending. The model now reads 6 to 8 % low at four corners against 5.4 % at most before, because it has no phase lead from the follower and the larger C7 adds more of it. The planted fault that enters R2 at half its length in the schematic (now 1.05 um) still puts the model 14 to 21 % off at every corner, so it is still caught.

On the schematic, without the drawn wiring, the kept variant gives 1.64 GHz at slow_hot, 1.78 GHz at slow_cold and 1.94 GHz at typ, with 0.76, 1.26 and 0.84 dB of peaking (`signoff sim signoff/norvic.toml ac --corner slow_hot,slow_cold,typ --schematic --samples 0 -j 2`). The schematic peaks more than the extracted core because its z and y poles are faster, but the peaking rows are judged on the extracted core.

## Common-mode kick at a cancel_en edge

On the extracted core the output common mode moved by 92 to 162 mV within a nanosecond of a cancel_en edge (worst at fast_cold), against 20 to 50 mV on the schematic before C1 and R2 were changed, and it moves by 96 to 139 mV since the conveyor change for the slow corners (`signoff run signoff/norvic.toml`, startup testbench, extracted core). The move peaks about 0.5 ns after the edge. Charge from the edge through the gate capacitance of the cancel_en switches (M6, M13) was the first suspect, and a slowed cancel_en the likely fix.

A slower edge was tried at fast_cold in scratch copies of the startup testbench, with the edge at the pin stretched from 0.1 ns to 5 ns and to 20 ns (extracted core). The move grew to 129 mV and 175 mV, so it is not charge injection into the outputs. The longer the switches take, the longer the conveyor sits between its two states, and the CMFB cannot follow.

## The real-number model

The model's parameters are fitted at each corner from a whole-stage run with cancellation off (output impedance and gain) and from one conveyor cell with its outputs held at vcm. A first cut gave the conveyor three poles and the zero of the capacitor across R3, taken from the follower's voltage gain and the admittance at x. Its bandwidth was 1.44 GHz at typ against 1.29 GHz on the extracted core, 12 % high, because the follower's output current per volt at z stays flat to about 2.6 GHz while the x voltage and its admittance do not describe it. With the follower taken as its measured transconductance and no pole, and the y and z poles from the y-to-z transimpedance, the model came to 1.23 GHz at typ and within 5.4 % of the transistors at every corner (`signoff sim signoff/norvic.toml model --corner CORNER`, extracted core). After the conveyor change for the slow corners, whose larger C7 gives the follower more phase lead, the model reads 2.5 to 8.0 % under the extracted core (sign-off run), and 4.6 to 11.1 % under the schematic, where the stage peaks up to 1.26 dB. The model's peaking is 0.2 to 0.4 dB higher than the transistors', because it has no phase lead from the follower.

The conveyor cell in the model bench is the schematic, with the extracted core's wiring on each conveyor net added as a capacitor to ground, averaged over the two cells. Without that wiring the model would be 8 to 10 % fast (the y and z poles move from about 1.7 and 2.8 GHz to about 2.1 and 3.4 GHz).

## The controller's OpenROAD flow

The stock ORFS flow ran clean on the controller once the platform's traps were set in flow/config.mk: tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (the platform's own pitches miss the cells' grid), a layer adjustment of 0.3, clock clusters of 8 sinks at most with a buffer distance of 100 um (Liberty's fanout limit of 8), and fillers without decap cells. The fillers are placed just before detailed routing, so that the router's final check covers them. The flow's `make lvs` was not used. The detailed router reached 0 violations in its third pass.

A first floorplan of 140 by 140 um with the core from 20 um snapped to a core of 99.84 by 94.5 um, under the 100 um that the platform's power ring needs. The die is now 150 by 150 um, which gives a core of 109.44 by 105.84 um.

The after-route timing first failed check_setup, because rst_n and comp_q had no input delay, so the comparator synchroniser's first D pin counted as unconstrained although set_max_delay bounded it. A zero input delay now gives the bound a start, and timing.tcl stops on any check_setup warning.

The router leaves its DRC report empty when the last pass is clean, so an empty report alone cannot tell a clean route from a lost one. figures.py therefore takes the last violation count from the router's log, requires the log to end detailed routing, and requires the count to match the report's entries.

The figures were first printed with the bench's name in front (flow.setup_slack_ns), and sign-off read no figure from them, because it adds the bench's name itself. They are now printed as setup_slack_ns, hold_slack_ns and route_violations.

## Status read one frame late

The controller first loaded the status into the shift register when a frame ended, so the frame that started a check read back busy with done and pass cleared, and a tester that shifted one frame well after the check read the state captured before it ran. The shift register now reloads the status on every edge while sen is low, so each frame reads the status as it stood at the last rising clk edge before sen rose. The controller testbench runs two successive checks with opposite results, each read by one frame, on a 12 dB and a 7 dB part (`make logic`).

## Reset test blind to a missing reset

The first reset test held rst_n low from time 0, so the asynchronous reset never saw a falling edge. On the first clk edge the check sequence ran with its reset still unknown and its default branch cleared tst_pol, tst_en, tst_hold and comp_clk, so a missing reset of those outputs did not show as an unknown (tried by deleting tst_pol's reset in a scratch copy). rst_n now starts unknown and falls 2 ns after power-up, and the same scratch copy gives 19 unknown output bits.

## Offset on the schematic and on the drawn core

After the conveyor change the offset row reads 4.04 mV on the schematic (30 samples at typ, `make schematic-run`) and 2.99 mV on the extracted core in the sign-off run. Over 100 samples (`signoff sim signoff/norvic.toml offset --corner typ --samples 100`, with and without `--schematic`) the two are 4.02 and 2.70 mV, so the gap is not sampling noise. The kit's mismatch model scales the threshold and mobility deviations with the device's whole area, but it draws one absolute deviation of length and width for each instance. A schematic device of many fingers therefore takes one length draw for all of them, while the extracted core holds each finger or unit as its own device, and their draws average. With 0.13 um devices in the conveyor's mirrors and follower, the length draw matters. The follower's offset current rose with the shorter R3 (1.3 um instead of 1.8 um), which is what took the schematic figure from 3.93 to 4.04 mV.

The specification names schematic mismatch for this row, and the sign-off judges the netlist that it is configured with, the extracted core. The schematic figure stands in signoff/pending under the project's own key offset_sigma_schematic. A longer follower or larger mirror units would lower it, at a cost in the conveyor's poles, and this has not been tried. The leaf schematics were later redrawn in the layout's units, and the schematic figure came to 2.91 mV (see Offset on the unit schematics and Conveyor units on the schematic).

## Output tap at the core's outputs

The mux's channel-01 switch on outp and its dummy on outn now sit in their own leaf cell, norvic_tap, which the core instantiates at its output ports, so the long route to the comparator hangs on chan and not on the outputs (design review, P8). The four devices are unchanged (NMOS 1 um by 0.13 um and PMOS 4 um by 0.13 um, with the dummy pair on outn). The mux hands out_on and out_b to the tap, and its chan carries a 20 fF wire estimate for the route from the tap (170 um at 0.12 fF/um) beside the 5 fF to the comparator. The gain check makes no error at typ and slow_hot (`signoff sim signoff/norvic.toml gaincheck --corner typ,slow_hot --samples 0 -j 2 --schematic --out build/sim-gc`, schematic), with a test-mode gain of 13.94 and 13.38 dB before the gain stage was split into units and 14.11 and 13.51 dB after.

## Gain stage and CMFB in the drawn units

The kit's mismatch model draws one width and one length deviation (agauss of 4 nm and 2 nm) for each instance, so a schematic device of many fingers took one draw where the drawn core averages several. The gain stage and the CMFB are now typed out by xschem/typed/gm.py and cmfb.py, one instance per device that layout/norvic_core.tcl generates, with the same width, length and fingers: the pair as four units of five 3 um fingers a side, the tail as eight units of six 2 um fingers, the loads as 17 and 23 units of two 2 um fingers a side, the shunt as twenty 13.5 um rsil segments, the vcm divider as thirteen 12 um rppd segments and R3 as two 9 um segments. In the CMFB the inputs are two 0.75 um units a side, the mirror a 0.47 and a 0.48 um unit a side, and the tail and its reference six 2 um units each. The drawn dummies are left out. On a copy of the main branch with only these two schematics changed, `signoff run signoff/norvic_core.toml` passes DRC and LVS with 86 devices on both sides after merging.

The unit schematics agree better with the extracted core's gain than the former ones did. The ac bench (`signoff sim signoff/norvic.toml ac --corner typ,fast_hot,slow_hot --samples 0 -j 2 --schematic`) gives the following.

| Corner | Former schematics | Unit schematics | Extracted core (datasheet) |
|---|---|---|---|
| typ | 13.98 dB, 1.94 GHz | 14.15 dB, 1.86 GHz | 14.1 dB, 1.46 GHz |
| fast_hot | 11.36 dB, 1.89 GHz | 11.52 dB, 1.81 GHz | 11.5 dB |
| slow_hot | 12.89 dB, 1.64 GHz | 13.01 dB, 1.58 GHz | 1.25 GHz |

The cmfb bench read its branch currents from single devices (xm3, xm4, xm6), which no longer exist. It now sums them over the units in a foreach loop. ngspice substitutes the loop variable inside a device's @ name only when it is written in braces (@n.xgm.xm3_{$unit}.nsg13_lv_nmos[ids]); written as xm3_$unit, the name is cut at the variable and every run stops with "no such device".

## Tail reference replicas in triode at fast_hot

The pair replicas (M10 and M11, 1.2 um by 0.2 um on gp and gn) are meant to hold the reference unit's drain at the tail voltage. At fast_hot they are 103 mV into triode. The cmfb bench now prints the replicas' margin, the reference current and the tail ratio from its operating point (`signoff sim signoff/norvic.toml cmfb --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic`, unit schematics). The node voltages come from the same operating point, printed in a scratch copy of the bench's run deck.

| Corner | vbn (V) | tref (V) | tail (V) | Replica Vds less Vdsat (mV) | Tail (uA) | Reference (uA) | Ratio |
|---|---|---|---|---|---|---|---|
| typ | 0.556 | 0.295 | 0.323 | 61 | 2311 | 47.3 | 48.85 |
| slow_hot | 0.584 | 0.281 | 0.306 | 88 | 2032 | 41.6 | 48.89 |
| slow_cold | 0.612 | 0.243 | 0.264 | 205 | 1953 | 40.1 | 48.71 |
| fast_cold | 0.527 | 0.311 | 0.342 | 27 | 2591 | 53.1 | 48.82 |
| fast_hot | 0.484 | 0.343 | 0.389 | -103 | 2355 | 47.8 | 49.22 |

The ratio holds because the reference unit (M8) stays saturated, with 88 mV of margin at fast_hot, and its Vds (tref) sits 46 mV under the tail there against 28 mV at typ. The 18 mV extra difference moves the ratio by 0.8 %. Because the replica in triode conducts the same current, it only lowers tref slightly instead of holding it. No replica size keeps the replicas saturated at fast_hot. vbn is only 95 mV above the tail there, while a replica's Vdsat is 0.24 V at the pair's density and would stay near an estimated 0.1 V even in weak inversion. A narrower replica would lower tref and move the ratio instead. The sizes are therefore kept, and the gain stage's text on M10 says so. With the unit schematics the gain is 11.52 dB and the bandwidth 1.81 GHz at fast_hot, and 13.01 dB and 1.58 GHz at slow_hot.

## Offset on the unit schematics

signoff/norvic_schematic.toml holds the offset row on the leaf schematics (kind models, the locked corners, every leaf cell and norvic_core from spice/norvic_core.spice with no layout). `signoff run signoff/norvic_schematic.toml` passes with 2.33 mV over the row's 30 samples at typ, against 4.04 mV with the former schematics in the same configuration on a copy of the main branch. The first 30 seeds read low with the units. Over 100 samples (`signoff sim signoff/norvic.toml offset --corner typ --samples 100 --schematic -j 2`) the unit schematics give 3.43 mV, and with only the gain stage in units 3.50 mV (a scratch copy), against 4.02 mV before. The conveyor's units are not in these figures.

## Common-mode error in mismatch

With the units drawn, cmfb_cm_error_mismatch reaches 21.1 mV at typ sample 14 and 20.9 mV at fast_cold sample 14 against 20 mV (`signoff sim signoff/norvic.toml cmfb --corner typ,fast_cold --samples 30 -j 2 --schematic`), where the former schematics reached 16.3 mV. The spread has not grown. Over 100 samples at typ (`--corner typ --samples 100`) the former schematics reach 26.4 mV with one sample above 20 mV, and the unit schematics 21.4 mV with three, with a spread of 5.35 and 5.19 mV. The row is therefore marginal by design, and its 30 fixed samples passed before by the draw alone. In scratch runs with the kit's mismatch switched off (mm_ok=0) on both the error amplifier's inputs and its mirror, the worst of the 30 samples at typ falls to 2.1 mV. Switched off on the inputs alone, it falls to 15.0 mV, and on the mirror alone to 16.7 mV. The two parts contribute about equally. The error amplifier was therefore scaled (next section).

## Error amplifier scaled for its random offset

The CMFB's error amplifier now runs at 50 uA and is built of twice as many units as before, each at its former size and current density: four 0.75 um by 0.5 um inputs a side, four 0.475 um by 0.2 um mirror units a side and twelve 2 um by 0.5 um tail units. Every node voltage of the amplifier is therefore unchanged, and so are the inputs' margin against triode at fast_hot and the mirror's null of the systematic error between slow_cold and fast_hot. The tail reference stays at 25 uA from vbp (two 0.5 um PMOS units into six 2 um diodes), so the tail mirrors it by two. The compensation capacitor grows from two to five 30 um squares (6.8 pF) to hold the crossing, because the load gates add a fixed 0.7 pF or so at vctl beside it. All figures below are from the leaf schematics.

With the kit's mismatch model each unit takes its own threshold draw (3.9 mV and 2.2 mV over the square root of the area in um2 for NMOS and PMOS) and its own 4 nm width and 2 nm length draw, so doubling the number of units cuts the input-referred spread by about the square root of two. Over the 30 fixed samples the RMS of the output common-mode error falls from 9.8 to 6.1 mV at typ and from 9.5 to 5.9 mV at fast_cold.

| Figure | Before | After |
|---|---|---|
| Worst cm_error_mv, 30 samples at typ | 21.12 (sample 14) | 14.56 (sample 4) |
| Worst cm_error_mv, 30 samples at fast_cold | 20.90 (sample 14) | 13.81 |
| Worst pm_deg, 30 samples at typ | 68.57 | 66.61 |
| Worst pm_deg, 30 samples at fast_cold | 62.48 | 58.95 (sample 1) |
| Worst cm_error_mv, 100 samples at typ | 21.4 | 16.17 (sample 65), the only one above 15 mV |

The 30-sample figures come from `signoff sim signoff/norvic.toml cmfb --corner typ,fast_cold --samples 30 -j 2 --schematic`, and the 100-sample figures from `signoff sim signoff/norvic.toml cmfb --corner typ --samples 100 -j 2 --schematic` (the figure before is from the design notes, Common-mode error in mismatch). The row cmfb_cm_error_mismatch is met again.

The five corners (`signoff sim signoff/norvic.toml cmfb --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic`) give the following. The phase margin is the worse of cancellation on and off, and the crossing is the one with cancellation off.

| Corner | pm_deg | Crossing (MHz) | dc_loop_gain_db | cm_error_mv | load_cmfb_pct |
|---|---|---|---|---|---|
| typ | 67.71 (69.89 before) | 35.2 (37.0) | 41.06 | 0.220 | 55.81 |
| slow_hot | 75.33 (76.21) | 20.6 (22.2) | 37.18 | 0.256 | 52.25 |
| slow_cold | 68.41 (70.17) | 30.5 (32.4) | 42.27 | 0.540 | 51.17 |
| fast_cold | 60.18 (64.06) | 55.2 (56.8) | 43.88 | 0.258 | 58.31 |
| fast_hot | 75.90 (77.31) | 25.8 (27.1) | 33.06 | 1.008 | 56.02 |

The loop gain, the systematic error and the controlled share are the same as before to the printed digits. The phase margin at fast_cold is 3.9 degrees lower at a slightly lower crossing. The sense node (R1 and R2 in parallel, 10 kohm) drives the inputs' gates, whose capacitance doubles with the units, so the pole there falls to roughly 1 GHz by an estimate from the gate area and costs phase near the crossing. More capacitor does not win it back.

The ac bench (`signoff sim signoff/norvic.toml ac --corner slow_hot,fast_hot --samples 0 -j 2 --schematic`) gives 13.01 dB and 1.58 GHz at slow_hot and 11.52 dB and 1.81 GHz at fast_hot, as before. The startup bench (`signoff sim signoff/norvic.toml startup --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic`) settles at every corner, and its cancel_toggle_cm_step reads 41.2 to 75.1 mV (worst at slow_cold) against 39.1 to 75.9 mV on the former schematics. At typ the eye bench (`signoff sim signoff/norvic.toml eye --corner typ --samples 0 -j 2 --schematic`) gives 7.91 mW against 7.88 mW before, and 32.95 mV of saturation margin on the controlled loads against 32.93 mV. The supply's transfer to the output common mode at 100 MHz, which is reported without a limit (`signoff sim signoff/norvic.toml psrr --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic`), rises from -4.0 to -2.2 dB at typ, and at the worst corner from -2.8 dB (slow_cold) to -1.2 dB (fast_cold), with a peak of +1.2 dB at slow_cold. It comes with the doubled amplifier itself: with four, five, six or eight capacitor squares it stays within 0.2 dB at 100 MHz, and the peak grows with the capacitor. A tail reference doubled with the tail did not change it either (typ and slow_cold).

The error amplifier's area grows by three capacitor squares and by the added units. Its devices are these.

| Device | Units | W (um) | L (um) | Drain | Gate | Source | Bulk |
|---|---|---|---|---|---|---|---|
| R1, R2 (rppd) | 1 each | 0.5 | 38 | outp, outn | | sense | vss |
| M1 (nmos) | 4 | 0.75 | 0.5 | mirror | sense | ctail | vss |
| M2 (nmos) | 4 | 0.75 | 0.5 | vctl | vcm | ctail | vss |
| M3 (pmos) | 4 | 0.475 | 0.2 | mirror | mirror | vdd | vdd |
| M4 (pmos) | 4 | 0.475 | 0.2 | vctl | mirror | vdd | vdd |
| M5 (nmos) | 12 | 2 | 0.5 | ctail | vbt | vss | vss |
| M6 (pmos) | 2 | 0.5 | 0.2 | vbt | vbp | vdd | vdd |
| M7 (nmos) | 6 | 2 | 0.5 | vbt | vbt | vss | vss |
| C1 to C5 (cap_cmim) | 5 | 30 | 30 | vdd (top) | | vctl (bottom) | |

Every MOS unit has one finger (ng=1).

## Longer mirror devices

To shrink the mirror's share without more current, mirror units 0.4 um and 0.6 um long were tried with the amplifier doubled, in scratch operating points that replaced the CMFB in copies of the cmfb bench's run decks (schematic). A longer PMOS carries more current at the same W/L here, so 0.7 um by 0.4 um units were needed to centre the systematic error at typ, and the error then ran from -1.4 mV at slow_cold to 4.1 mV at fast_hot, with the mirror-side input 29 mV into triode at fast_hot. With 0.9 um by 0.4 um units it ran from -2.8 to -0.7 mV, and 0.6 um long units did worse. A mirror longer than the 0.2 um loads no longer tracks them over the corners, so the mirror stays at 0.2 um.

## Error amplifier scaled by three

Six input units a side, six 0.475 um mirror units a side and eighteen tail units (75 uA) brought the worst of the 30 samples to 10.65 mV at typ and 10.06 mV at fast_cold. With six capacitor squares the phase margin at fast_cold was 53.9 degrees at a 66 MHz crossing. With seven it was 56.0 degrees at 59.7 MHz, and 54.99 degrees at fast_cold sample 1, which misses cmfb_phase_margin_mismatch. With eight it was 57.9 degrees at 54.5 MHz (not run in mismatch). The sense pole falls with every unit added, so the amplifier was scaled by two instead (`signoff sim signoff/norvic.toml cmfb --corner typ,fast_cold --samples 30 -j 2 --schematic` and the same command with `--samples 0`).

## Common-mode move at a cancel_en edge, second look

Figures in this and the next sections are from `signoff sim` on the schematic (`--schematic`) unless an entry says otherwise. Runs named scratch replaced the conveyor subcircuit in a copy of a bench's generated netlist and ran that deck in plain ngspice.

On the schematic as merged, the output common mode moved by 39 to 76 mV after a cancel_en edge (`signoff sim signoff/norvic.toml startup --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic --out build/sim-base5`), worst at slow_cold on the falling edge. Probing z, zs, zo and g in the startup deck at typ showed two causes.

- z did not keep its level between the modes. With cancellation off M12 drew 620 uA against the z copy's 542 uA, so z sat 47 mV lower (the vcii bench's z_step_mv, -47 mV at typ, -40 mV at slow_hot). The step crossed C5 and held the output common mode 48 mV high for several nanoseconds before the follower gate's 13 MHz corner took it away. The z copy loses about 11 % of its current to the 22 mV across M6, while M18, at 64 um with its gate at zs, dropped only 13 mV under M12.
- The hand-over itself left z without current for about 0.1 ns on the falling edge. M3 stops as soon as zs passes about 0.3 V, but M18 only conducts once zs is well above its threshold and zo, which floats up to about 0.53 V while M12 is idle, has been pulled down again. z rose by 0.1 V and the common mode dipped by 52 mV.

The charge that M13 took from z to lift zs and M18's gate, which the earlier notes named, made the falling edge better, not worse, because it partly filled that gap.

Scratch runs of the startup deck (cm_step_off_mv and cm_step_on_mv, the worse of the corners run):

| Attempt | Corners | Falling edge | Rising edge |
|---|---|---|---|
| As merged | all five | 76 mV | 56 mV |
| M13 ties zs to vdd instead of z | all five | 153 mV | 72 mV |
| M13 removed, M18 on an inverted cancel_en (2 um, 1 um inverter) | all five | 167 mV | 120 mV |
| The same with M12 at the z copy's size (20 um), M18 at M6's size, M17 one 2.5 um finger | all five | 118 mV | 67 mV |
| M13 to vdd, M18 with its gate at zs, matched sizes | typ, slow_cold, fast_cold | 141 mV | 8 mV |
| The same with a small bleed from zo to vss (a 0.15 or 0.5 um NMOS at vbn) | typ, slow_cold, fast_cold | 123 mV | 8 mV |
| M6 on c and M18 on h, two inverters in series (cancel_en, h, c), 2 um and 1 um | typ, fast_cold | 34 mV | 117 mV |
| The same, 4 um and 2 um each | typ, fast_cold | 17 mV | 77 mV |
| The same, first inverter 4 um and 4 um, second 8 um and 2 um | typ, fast_cold | 19 mV | 46 mV |
| The same, first 4 um and 8 um, second 16 um and 4 um | all five | 17 mV | 38 mV |
| The same, first 4 um and 16 um, second 32 um and 8 um | all five | 17 mV | 29 mV |

The inverter widths are PMOS then NMOS, and every row from the fourth on has M12 at 20 um and M17 at one 2.5 um finger.

Matching the two current paths removed the DC step (z_step_mv below 0.1 mV). What was left was timing, and with the startup bench's 0.1 ns cancel_en edge the two inverters order the edges as needed: h turns M18 on as soon as cancel_en falls, and M6 stays on until c has fallen one inverter later, while on the rising edge the strong pull-down of h and the strong pull-up of c, whose threshold sits high, turn M6 on before M18 lets go. Make-before-break on both edges costs less than a gap, because zs and zo must be pulled down from their floating levels before either path conducts.

M12 at the z copy's full 20 um loaded z and took 2 % off the y-to-z corner, which the trim of R2 could not spare. M12 therefore stays at 10 um at twice the z copy's density, with its gate at yr from one 2.5 um finger of M17 (the mirror unit's finger) fed 150 uA by six fingers of M16. M12 then carries 1 % less than the z copy, and z moves by 6.5 mV at typ and 5.6 mV at slow_hot between the modes (vcii bench, z_step_mv). M16's extra 75 uA per cell costs 0.18 mW at typ. With the trim in place the falling edge was worst (37 mV at fast_cold), and M19 went from 4 to 8 um so that h rises sooner.

The result is 24 to 30 mV over the five corners on the schematic (worst 29.7 mV at slow_cold on the rising edge, 28.0 mV at fast_cold on the falling edge), with startup.settled = 1 everywhere (`signoff sim signoff/norvic.toml codestep startup --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic --out build/sim-startup`). On the redrawn core, extracted, the move is 31 to 39 mV (worst at fast_cold), from `signoff sim signoff/norvic.toml startup codestep --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 3`.

## Ratio trim of R2

The code scales the negative capacitance by trimming R2, which sets the y-to-z transimpedance. Code 4 must reproduce the untrimmed ratio, and with equal steps the span of 0.65 to 1.35 in steps of at most 0.12 leaves only 0.1167 to 0.12 of code 4 for the step, because code 7 is three steps above code 4 and must reach 1.35.

Parallel rppd branches switched at vdd make R2's conductance affine in the code. Then R2 = 1 / (G0 + c g), and with code 0 at 0.65 of code 4 the step from 6 to 7 comes out near 0.3 of code 4 against 0.06 from 0 to 1. R2 is therefore built as a series chain: a fixed rppd at z, and above it three segments of one, two and four units, each bypassed by a PMOS whose well is at vdd. A low bit turns its PMOS on and takes its segment out, so code 100 leaves the 4-weight segment in. The 1-weight segment sits at vdd, so its switch, the widest, has its source at vdd and its junctions on the least resistance, and the 4-weight segment sits lowest with the narrowest switch.

A bypassed segment is the unit string in parallel with the switch, R (1 - R / (R + Ron)), not Ron. If each switch's on resistance scales with its segment (widths 32, 16 and 8 um), the three contributions stay binary whatever Ron is, but the step is R^2 / (R + Ron), so it follows Ron over the corners. PMOS on resistance at 0.13 um is about 2 kohm um at typ, 2.9 kohm um at slow_hot and 1.3 kohm um at fast_cold (plain ngspice at 20 mV), so a switch of a few ohms, which would hold the step within 0.1167 to 0.12 at every corner, would be hundreds of microns wide and its junctions would take the z pole.

Two effects that a DC view misses set the sizes.

- The lower switches' sources move with the signal. A PMOS in triode with its gate held at 0 V passes more current as its source rises, which works against its channel conductance, and the body effect adds to it. In the vcii bench at typ the 12 um switch across the 4-weight segment showed about 1.4 times its DC resistance, and at code 3, with the two upper segments in, its source sits 0.18 V lower and its resistance rises further. With 0.58 um units and switches of 32, 16 and 12 um, the chain alone in a scratch deck with the z current forced gave R2 steps of 0.106 to 0.129 of code 4 at typ, while the transimpedance in the vcii bench rose by only 0.029 from code 3 to 4.
- The transimpedance is compressed. At 100 MHz z is loaded by C5 into the follower gate and by the z copy's output resistance, together about 1.85 kohm, so the transimpedance from code 4 to code 7 rises 1.25 times where R2 rises 1.34 times, and the steps shrink towards the high codes. The same bit gives about 20 % more transimpedance at code 0 than at code 4. With R2's steps equal, the transimpedance steps cannot all be equal, and a code 7 at 1.35 times code 4 would need steps of about 0.145 in R2, which puts the low codes' steps above 0.12.

The switch across the 4-weight segment sets the trade. At 16 um its junctions on s3, next to z, cost about 1.5 % more of the y-to-z corner at code 4 than at 12 um, and at 8 um code 3 read above code 4 at typ. With all seven units equal (0.58 um) and this switch at 12 um, code 3 still read above code 4 at slow_hot and slow_cold. The 4-weight segment's units are therefore 0.62 um long and the others 0.5 um, which gives the 4-weight bit the transimpedance its switch takes away, and the fixed part is 6 um by 0.5 um (0.5 um is the kit generator's shortest rppd) so that code 4 stays at today's transimpedance.

From `signoff sim signoff/norvic.toml vcii --corner typ,slow_hot,slow_cold --samples 0 -j 2 --schematic --out build/sim-vcii3`:

| Figure | typ | slow_hot | slow_cold |
|---|---|---|---|
| zt_ohm_code0 | 409 ohm (0.549) | 490 ohm (0.638) | 486 ohm (0.599) |
| zt_ohm_code1 | 505 ohm (0.679) | 576 ohm (0.751) | 591 ohm (0.729) |
| zt_ohm_code2 | 580 ohm (0.779) | 639 ohm (0.833) | 668 ohm (0.824) |
| zt_ohm_code3 | 668 ohm (0.897) | 718 ohm (0.935) | 766 ohm (0.944) |
| zt_ohm_code4 | 744 ohm (1.000) | 768 ohm (1.000) | 811 ohm (1.000) |
| zt_ohm_code5 | 808 ohm (1.086) | 824 ohm (1.073) | 879 ohm (1.084) |
| zt_ohm_code6 | 855 ohm (1.149) | 863 ohm (1.125) | 926 ohm (1.141) |
| zt_ohm_code7 | 909 ohm (1.222) | 912 ohm (1.188) | 983 ohm (1.212) |
| Step 0 to 1, of code 4 | 0.129 | 0.112 | 0.130 |
| Step 1 to 2, of code 4 | 0.101 | 0.082 | 0.095 |
| Step 2 to 3, of code 4 | 0.118 | 0.102 | 0.121 |
| Step 3 to 4, of code 4 | 0.103 | 0.065 | 0.056 |
| Step 4 to 5, of code 4 | 0.086 | 0.073 | 0.084 |
| Step 5 to 6, of code 4 | 0.064 | 0.051 | 0.057 |
| Step 6 to 7, of code 4 | 0.073 | 0.063 | 0.071 |
| zt_ghz_code4 | 3.016 GHz | 2.480 GHz | 2.638 GHz |
| zt_ghz_code7 | 2.755 GHz | 2.324 GHz | 2.426 GHz |
| y_ghz | 3.44 GHz | 2.79 GHz | 2.99 GHz |
| z_step_mv | 6.5 mV | 5.6 mV | 3.9 mV |
| conveyor_off_gain | 0.020 | 0.031 | 0.027 |

The cell as merged read 3.20 GHz at typ and 2.64 GHz at slow_hot, and the same cell with the mirror units and the cancel_en changes but the old single R2 read 3.21 and 2.64 GHz in a scratch run of the same deck. The corner at code 4 is therefore 5.8 % (typ) and 6.1 % (slow_hot) low, and the loss is the trim's junctions.

At code 7 the eye testbench gives M3 315 mV of saturation margin at slow_hot and 336 mV at slow_cold (400 and 438 mV at code 4), and the follower M7 136 and 44 mV (183 and 127 mV at code 4), from copies of the decks of `signoff sim signoff/norvic.toml eye --corner slow_hot,slow_cold --samples 0 -j 2 --schematic --out build/sim-eye7` with the code sources set to 111 and run in plain ngspice. With cancellation off at code 7, M12 has 0.72 V across it against a Vdsat of 0.23 V at slow_hot and 0.74 V against 0.20 V at slow_cold, and z sits at 0.74 and 0.75 V (operating points of the vcii deck at code 7, same way). M7's 44 mV at slow_cold and code 7 is under the 50 mV that the plan asks of the conveyor at the eye's peaks, so code 7 at slow_cold swings the follower close to triode.

Code 4 reproduces the merged transimpedance within 1 % (744 against 738 ohm at typ), and every code is above the one below at the three corners. Not met: the largest step, 0.130 at slow_cold and 0.129 at typ from code 0 to 1, against 0.12; equal steps (0.051 to 0.130); the span to 1.35 (code 7 reaches 1.19 to 1.22); and the corner at code 4 within 5 %. A bootstrapped gate on the lower switches, or a trim that moves the point where the z copy enters R2 (a switch in series with a current source, whose resistance does not count), would address the steps and the span, and neither was tried.

## Output common mode after a code change

A code change from 4 to 0 moves z's DC by about 0.15 V at typ, which crosses C5 to the follower gates as a start-up-like transient. The codestep bench (benches/codestep.sp, whole stage, input at rest behind 50 ohm, 150 fF per output) changes the code from 4 to 7 at 2 us, back at 4 us, to 0 at 6 us and back at 8 us, and prints the largest common-mode error against vcm from 1 us after each change to the next (cm_error_mv) and, for reference, the largest move within 1 us of a change (cm_kick_mv). The error is 0.08 to 1.1 mV over the five corners (worst at fast_hot), and the kick 143 to 241 mV (worst at fast_cold), from the same run as the startup figures above (`--out build/sim-startup`). On the redrawn core, extracted, the error is 0.22 to 1.0 mV (same run as the extracted startup figures above), against the row ratio_code_cm_settled's 50 mV.

## Conveyor units on the schematic

The conveyor schematic now shows the drawn units: M2, M3 and M4 as two instances each (5, 10 and 5 um, two, four and two 2.5 um fingers), and R4 as its four 15 um segments. Every other device was already one generated device in the layout. The offset over 30 samples at typ is 4.20 mV (`signoff sim signoff/norvic.toml offset --corner typ --samples 30 -j 2 --schematic --out build/sim-offset`), against 4.04 mV before. The follower M7 stays one instance of ten fingers, as it is drawn. With the gain stage, the CMFB (scaled error amplifier) and the conveyor all in their units, the offset is 2.91 mV over the row's 30 samples at typ (`signoff run signoff/norvic_schematic.toml`), and the row offset_sigma_schematic holds.

## The R2 fault on the schematic

The planted fault (tests/faults/vcii_r2_halved.patch, formerly vcii_r2_half_length.patch) now enters every rppd of R2 at twice its width, because the trim units are mostly contact resistance and half their length would not halve R2. The model bench on the schematic does not catch it: with the fault, bw_error_pct is 4.96 % at typ and 4.32 % at slow_hot, while the clean design reads 10.22 % and 8.76 % (`signoff sim signoff/norvic.toml model --corner typ,slow_hot --samples 0 -j 2 --schematic`, scratch copies made with git archive, the fault applied with patch -p1). With `--schematic` the whole stage and the model's conveyor both take the faulty schematic, so the model follows the transistors. The fault is meant for the sign-off run, where the stage simulates the drawn R2 and the model fits the schematic's. The clean design's 10.22 % at typ on the schematic is not new: the merged design reads 10.48 % and 8.95 % in the same run.

## The whole stage with the new conveyor

On the schematic at code 4, against the merged design in the same kind of run:

| Figure | This branch | Merged design |
|---|---|---|
| Bandwidth, typ / slow_hot / slow_cold | 1.886 / 1.600 / 1.735 GHz | 1.937 / 1.640 / 1.781 GHz |
| Peaking, typ / slow_hot / slow_cold | 0.90 / 0.85 / 1.40 dB | 0.84 / 0.76 / 1.26 dB |
| Gain, typ / slow_hot / slow_cold | 13.98 / 12.89 / 14.49 dB | 13.98 / 12.89 / 14.50 dB |
| Power at typ (eye testbench) | 8.06 mW | 7.88 mW |

This branch: `signoff sim signoff/norvic.toml ac cancel --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --schematic --out build/sim-ac2` and `signoff sim signoff/norvic.toml eye --corner typ --samples 0 -j 2 --schematic --out build/sim-eye2`. Merged design: `signoff sim signoff/norvic.toml ac eye --corner typ,slow_hot,slow_cold --samples 0 -j 2 --schematic` in a scratch copy made with git archive. The lower z pole costs 2.4 to 2.6 % of bandwidth and adds up to 0.15 dB of peaking, and the 0.18 mW is M16's second 75 uA in each cell. The peaking rows are judged on the extracted core, which peaked less than the schematic before.

## The drawn core in one script a block

layout/shared.tcl holds the procedures that every block uses (units, rectangles on the 5 nm grid, pins, generated devices, vias, ties), and layout/norvic_gm.tcl, norvic_cmfb.tcl, norvic_vcii.tcl and norvic_tap.tcl each draw one block. layout/norvic_core.tcl sources them and places and joins the blocks. Before any change of placement, the split wrote a GDS that is geometrically identical to the single script's (flattened XOR in KLayout over every layer and label, no difference), and `signoff run signoff/norvic_core.toml` passed DRC, LVS and the planted pair fault. The unplaced conveyor wrapper cell was dropped, because the core draws C1 itself.

## Output wiring above the 40 fF target

The compact core was to hold each output to 40 fF of wiring. The final core reaches 51.4 fF on outp and 51.2 fF on outn, against 64.2 and 64.8 fF before, with the output tap now included. The figures are the sums of the capacitors on each output in the extracted core (`signoff extract signoff/norvic.toml norvic_core`), taken after each step.

| Step | outp | outn |
|---|---|---|
| Core as merged | 64.2 fF | 64.8 fF |
| Tap drawn at the outputs, CMFB outputs taken straight down from its resistors, conveyors beside the output rows | 63.8 fF | 64.0 fF |
| Contacts over 30 % of each pair and load strip, over half of each M7 strip | 57.1 fF | 57.4 fF |
| Loads in two pairs of facing rows that share one track per output | 53.5 fF | 53.0 fF |
| Conveyors set with n level with the output pins | 52.9 fF | 52.8 fF |
| One contact a strip in the loads | 51.4 fF | 51.4 fF |
| C1's top plate straight up the gap to the n join | 51.0 fF | 50.7 fF |
| Conveyor trim, CMFB redraw and its corner capacitors (final) | 51.4 fF | 51.2 fF |

Scratch extractions of parts of the drawn core show where the rest sits. The gain stage alone carries about 30 fF per output, mostly the drain strips' metal1 beside the source strips, the stubs to the tracks and the tracks themselves. C1's top plate carries 2.3 fF of its own, the conveyor's n and nb pins 8.7 fF, the tap 1.5 fF and the CMFB's sense wiring with its riser about 3 fF. The facing load rows raised the coupling between the outputs from 4.5 to 7.2 fF, because the long stubs of the two outputs cross the space between the rows side by side. That coupling counts twice for a differential signal, so the bandwidth gained far less than the total suggests. At 51.0 fF, before the conveyor and CMFB merges, the extracted core gave 1.284 GHz at slow_hot, 1.499 GHz at typ and 1.392 GHz at slow_cold (`signoff sim signoff/norvic.toml ac --corner typ,slow_hot,slow_cold --samples 0 -j 2 --out build/sim-ac`), against 1.272, 1.485 and 1.380 GHz at 57.1 fF.

Three attempts were not kept. Placing the conveyors so that their tops are level with the gain stage's made the core 16 um lower but put 2 fF more on each output. Running both outputs' first tracks out to both sides of the gain stage changed nothing. A first cut of the facing rows had the gate contacts on the rail side, where they met the source strips' drops to the rail and shorted vbp to vdd in LVS; the gates now sit on the side of the shared tracks, joined by a metal1 bus.

## The output tap

The channel-01 switch and its dummy (norvic_tap) are drawn as two halves in the gap between the gain stage and each conveyor, at the level of the gain stage's output pins, so the tap's output strips join the pins through 0.9 um of metal3. chan, out_on and out_b rise in the gap to three channel tracks and leave at the core's left edge. Each half has its own substrate and well ties, tied to the conveyor's vss rail and the gain stage's vdd strap.

## The conveyor's trim and cancel_en inverters

The devices of the conveyor hand-off are drawn in the conveyor body, with the later sizes of branch conveyor (trim units of 0.5 and 0.62 um, R2 6 um wide, M24 and M25 of four and three fingers, M19 of two). M18 now has four fingers beside M6, and the inverters' nmos M20 and M22 sit between them in the bottom row. The pmos M19 and M21 and the trim switches M23 to M25 form one row of 4 um fingers with end dummies over the device rows' vdd rail, in the well of the pd mirror row. The seven trim units and their end dummies lie above that row in a serpentine whose taps s1, s2 and s3 face the switches, with 0.7 um between units of different length to keep their salicide blocks apart, and R2 lies at its end against C5, whose bottom plate is z, so R2 reaches z through a metal5 tab and no wire of its own. M13 and the old R2 are gone, which shortens z's track. C9 and the body's top edge rose by 2.2 um. cancel_en and the three code pins are at the top edge, and the core takes the codes through three channel tracks to ports on its right edge. LVS passes against the merged schematics. In the final extracted core each conveyor's y carries 18.1 fF, z 18.2 fF and g 8.8 fF of wiring (18.0, 18.7 and 10.0 fF before), and s3 6.6 fF.

## The CMFB's doubled error amplifier

The CMFB hand-off (branch cmfb) doubles the error amplifier and brings five 30 um capacitors. The nmos row holds the twelve tail and six reference units in two mirrored groups of nine around the four input units a side (ABBA ABBA), with dummies. The generator draws a 0.475 um pmos as 0.48 um, so each side of the mirror is drawn as two 0.47 and two 0.48 um units in ABBA, mirrored about the axis, which keeps each side's total of 1.9 um. Two capacitors stay beside the rows. Three capacitors placed above the rows made the core 35 um higher, so they went into the core's empty lower corners instead (two on the left, one on the right). Their bottom plates reach the vctl track on metal5 lanes at the core's edges, and their top plates reach the top vdd rail's corners on TopMetal2, which nothing else in the core uses.

## Output wiring after the second pass

The second pass over the drawn core takes each output from 51.4 fF (outp) and 51.2 fF (outn) of extracted wiring to 50.2 and 49.6 fF. The 40 fF target is still missed. Branch conveyor was merged first (its R2 fault patch, the z label and the model fit), which left the wiring unchanged. Every figure below is the sum of the capacitors on each output in the extracted core (`signoff extract signoff/norvic.toml norvic_core`, build/extracted/norvic_core.spice), taken after each step. The steps went into three commits, and each commit passed `signoff run -j 2 signoff/norvic_core.toml` (DRC, LVS, extraction, core_gain and the planted pair fault) before it was made.

| Step | outp | outn |
|---|---|---|
| Core as merged, with branch conveyor | 51.4 fF | 51.2 fF |
| Pair rows' output tracks 0.3 um wide instead of 0.6 | 51.0 fF | 50.8 fF |
| n and nb crossings of the gap at 0.3 um instead of 0.6 | 50.9 fF | 50.7 fF |
| Conveyor's n track at 0.3 um, the width of x | 50.8 fF | 50.5 fF |
| outn's first load track out to the left margin, so the left conveyor's nb meets it without a metal3 jog | 50.7 fF | 50.4 fF |
| Pair rows' output tracks both on metal4 over the devices, one across their top and one across their bottom (final) | 50.2 fF | 49.6 fF |

The last step removes the track under each pair row's tail bar, so that no output stub crosses the bar. It lowered the coupling to vss by 0.5 fF and to the tail by 0.4 fF, and it made the core 1.3 um lower. It raised the coupling between the outputs from 6.9 to 7.3 fF, so the differential load (each output's total plus the coupling) fell by only 0.1 fF on outp and 0.4 fF on outn.

The extraction rules explain why the first steps gained so little. The fringe capacitance to the substrate is 25 to 40 aF per um of edge on every layer from metal2 to TopMetal2, while the area term is 3 to 18 aF/um2. A wire of 0.2 to 0.6 um thus costs about 55 to 75 aF per um of length whatever its layer or width, and only a shorter wire saves much.

Scratch extractions (Magic on the flattened core GDS, no LVS) show where the rest of the wiring sits. The gain stage alone carries 30.0 fF on outp and 30.2 fF on outn, of which 9.6 fF is to vdd (the load rows in their n-well) and 6.1 fF to the other output. Each conveyor body carries 4.0 fF on n (2.75 fF of it to x through M7) and 4.1 fF on nb (2.0 fF of it to the substrate). Removing both n and nb routes took 15.1 fF off each output, removing C1 and its strap 4.1 fF, and removing the metal5 riser to the CMFB 4.3 fF, of which 2.9 fF is to vss. The riser is 41 um long because the CMFB sits above the conveyors, which are taller than the gain stage, so it cannot be shorter without a new floorplan.

Three attempts were not kept. The riser to the CMFB on TopMetal1 (1.64 um wide) raised each output by 1.7 fF, to 52.5 and 52.3 fF. A gap of 0.8 um instead of 1.0 um between the facing load rows saved 0.2 fF a side but failed DRC (GatPoly spacing, Gat.b, between the two rows' gate contacts), so 1.0 um is the least. The output spines at 0.6 um instead of 1.2 um where the full current flows saved 0.2 to 0.3 fF, which is not worth the current density.

## Figures of the final core

`signoff run -j 2 signoff/norvic_core.toml` passes: DRC, LVS, the extraction (norvic_core.wiring_fF = 1262.4 fF over all nets), core_gain = 11.40 dB and the planted pair fault, which LVS catches. The core is 165.68 by 164.35 um (27230 um2), against 165.68 by 166.25 um before.

| Output | Total | vss | vdd | Other output | Tail | Conveyor x | ibl | vctl | Own y | gn, gp | chan | Other |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| outp | 50.2 fF | 11.6 | 11.0 | 7.3 | 3.9 | 2.8 | 2.3 | 1.9 | 1.4 | 1.7 | 0.9 | 5.4 |
| outn | 49.6 fF | 12.5 | 10.9 | 7.3 | 3.9 | 2.8 | 1.6 | 1.9 | 1.4 | 1.5 | 0 | 5.9 |

The ac bench on the extracted core (`signoff sim signoff/norvic.toml ac --corner slow_hot,typ --samples 0 -j 2 --out build/sim-ac`, the other blocks on their schematics) still misses the 1.32 GHz target at slow_hot, rising from 1.263 to 1.267 GHz.

| Corner | gain_db | bw_ghz | peaking_db | step_settled |
|---|---|---|---|---|
| typ | 14.149 | 1.476 | 0.24 | 1 |
| slow_hot | 13.012 | 1.267 | 0.27 | 1 |

## Matching in the compact core

The compact core keeps the first drawn core's matching, with these changes.

| Block | Matching |
|---|---|
| Input pair | unchanged: two rows, a common centroid in two dimensions with dummies, five 3 um fingers a unit |
| Loads | fixed and controlled parts in two pairs of facing rows of two-finger units with end dummies, each pair sharing one track per output; the upper row of each pair has its gate contacts on its lower side |
| Conveyor mirror | unchanged: M2 M3 M4 M4 M3 M2 with end dummies on one gate bar |
| Conveyor switches | M18 beside M6 with the same four fingers, the inverters' NMOS between them; the inverters' PMOS and the trim switches in one row of 4 um fingers with end dummies |
| R2 trim | the seven rppd units and their end dummies in one serpentine, taps facing the switches, R2's fixed part at its end against C5 |
| CMFB | inputs and mirror in ABBA with dummies, mirrored about the axis; tail and reference in two mirrored groups; two of the five capacitors beside the rows and three in the core's lower corners |
| Output tap | the channel-01 switch and its dummy as two halves beside the output pins |

## Crossings on the compact core

`make crossings` was run again on the compact core at code 4 (`signoff sim benches/crossings.toml ac cmfb cancel vcii startup gaincheck loadsweep --corner ss_bcs,ff_wcs,tt_low_hot,ss_high_cold --samples 0 -j 4 --out build/crossings`, extracted core with the bias and test blocks on the schematic, and the cmfb bench on the leaf schematics).

| Figure | ss_bcs | ff_wcs | tt_low_hot | ss_high_cold | Limit |
|---|---|---|---|---|---|
| Gain | 12.56 dB | 15.38 dB | 12.23 dB | 15.69 dB | at least 11 dB |
| Bandwidth, cancellation on | 1.205 GHz | 1.796 GHz | 1.373 GHz | 1.592 GHz | at least 1.2 GHz |
| Peaking | 0 dB | 1.23 dB | 0.04 dB | 1.27 dB | at most 1.5 dB |
| Settled 20 mV step | 1 | 1 | 1 | 1 | 1 |
| Cancellation ratio, worst in band | 0.39 | 0.66 | 0.46 | 0.67 | at most 0.99 |
| CMFB phase margin | 73.8 deg | 60.6 deg | 75.6 deg | 62.5 deg | at least 55 deg |
| CMFB loop gain | 37.2 dB | 43.9 dB | 35.2 dB | 44.9 dB | at least 30 dB |
| Output common-mode error | 0.58 mV | 0.44 mV | 0.75 mV | 1.10 mV | at most 2 mV |
| Start-up settled | 1 | 1 | 1 | 1 | 1 |
| Common-mode move at a cancel_en edge | 28.7 mV | 41.7 mV | 30.5 mV | 42.3 mV | at most 50 mV |
| Gain check errors | 0 | 0 | 0 | 0 | 0 |
| Conveyor transimpedance corner | 2.55 GHz | 3.37 GHz | 2.65 GHz | 3.15 GHz | |
| Conveyor follower gain | 0.32 | 0.47 | 0.36 | 0.45 | |
| Lightest load with at most 1.5 dB of peaking | 50 fF or less | 136 fF | 50 fF or less | 138 fF | |

Every locked row and every row of the project's own holds at the four crossings. ss_bcs reaches 1.205 GHz, so the case that stood in signoff/pending since the first drawn core is closed at the reset code, with 0.4 % to spare. The cancel_en row, which missed at every crossing on the first drawn core, now holds at all four. The cancellation ratio still spreads from 0.39 to 0.67 with the passives, and at ff_wcs and ss_high_cold a next stage lighter than about 140 fF per side peaks by more than 1.5 dB.

Over 20 mismatch samples at ff_wcs (`signoff sim benches/crossings.toml ac --corner ff_wcs --samples 20 -j 2 --out build/cross-mm`, extracted core) the peaking runs from 1.07 to 1.57 dB, and sample 6 misses 1.5 dB. Every step settles. C1 could not be lowered for it, because a tenth less C1 costs about 2 % of bandwidth at the slow corners (design notes, Bandwidth at the slow corners), which would take ss_bcs under 1.2 GHz. The case stands in signoff/pending as peaking_ff_wcs_mismatch, for the code chosen per part.


## Drawn wiring in the cmfb testbench

The cmfb testbench opens the loop between the leaf cells, so it simulates their schematics, which carry no wire loads since the core was drawn. It now adds the compact core's extracted wiring as the kit's cparasitic: 43 fF on each output (its wiring less the coupling between the outputs, which a common-mode signal does not see) and 155 fF on the load gates (vctl, mostly the metal5 lanes to the CMFB capacitors in the core's corners). The sense node's 10 fF is inside the CMFB cell and is left out. With them the phase margin is 60.0 degrees at fast_cold against 60.2 degrees without, and the other corners move by less than 0.2 degrees (sign-off run).
