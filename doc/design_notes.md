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
