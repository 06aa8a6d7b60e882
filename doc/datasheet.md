# Norvic post-amplifier

Norvic is a fully differential post-amplifier for the receive path of an optical link, on IHP SG13G2. An NMOS pair with PMOS current-source loads and an rsil shunt gives 11.5 to 14.8 dB of gain into the next stage's 150 fF per side. Two VCII- cells, each connected as a negative impedance converter with Z1 = 1/sC1, Z2 = R2 and Z3 = R3, present about -Af Am C1 R2/R3 at each output and cancel about half of its capacitance. A common-mode feedback loop holds the output level, a bias block distributes one 50 uA bench current, and a test block with an rppd ladder, an analog mux and a StrongARM comparator lets a tester check the gain through the serial register of a SystemVerilog controller.

Every device is the kit's sg13_lv MOS, rppd, rsil or cap_cmim. The core (gain stage, CMFB, both VCII- cells and the mux's tap on the outputs) is drawn in Magic and carried through DRC, LVS and a capacitance extraction. The bias block, the test block and the controller are delivered as schematics and RTL.

## Block diagram

```
              data pins, 50 ohm                                  150 fF per side
  inp, inn --[mux: series PMOS]--+ gp, gn --[gain stage]--+-------------- outp, outn
                                 |          NMOS pair      +--[VCII- n=outp, nb=outn]
  ladder taps --[mux: test sw.]--+          PMOS loads     +--[VCII- n=outn, nb=outp]
                                            rsil shunt     |
                                               ^ vctl      |
                                            [CMFB] <-------+ rppd sense
                                               ^ vcm
  ibias 50 uA -->[bias]--> ibn, ibp, ibl into the core's own reference devices

  mux channel (outp or gp) --> sampling capacitors --> [StrongARM] <-- ladder threshold step
                                                             |
  clk, rst_n, sdi, sen, sdo <-->[controller]<-- comp_q ------+
                                --> cancel_en, tst_en, tst_pol, tst_hold, mux_sel[1:0], comp_clk
```

Each VCII- cell couples its output n through C1 into the diode input y of an NMOS mirror. The mirror copies the y current to z, where R2 turns it into a voltage, and to a second output that sinks the same current from the other output nb. A source follower, AC-coupled from z, copies the voltage to x, where R3 sets its current, and its drain returns that current to n. For a differential signal the C1 current and the copy from the other cell cancel, and each output sees the follower's current as a negative capacitance. A capacitor across R3 holds the follower's transconductance flat past the stage's bandwidth. With cancel_en low, a switch in the z copy's source opens and a matched sink, biased from a replica of the mirror, takes over R2's current through a second switch, so z and every DC current keep their values from one state to the other. Two small inverters in each cell drive the two switches so that, for a cancel_en edge of about 0.1 ns, the hand-over is make-before-break on both edges. A slower edge, such as a minimum-size kit buffer gives this pin, breaks before it makes on the rising edge, and z and the output common mode move further until the CMFB restores them.

ratio_code scales the negative capacitance by trimming R2. R2 is a fixed rppd at z in series with three rppd segments of one, two and four units at its vdd end, each bypassed by a PMOS. A code bit at vdd opens its switch and leaves its segment in, so the transimpedance rises with the code, and code 100 gives the untrimmed design's ratio. The trim adds no DC current, but z's DC level moves with the code, so a code should be written while no data is received. The output common mode is settled within 1 us of a code change (ratio_code_cm_settled row).

The output common mode is held at vcm = vsrc + 0.46 (vdd - vsrc), where vsrc is the source voltage of a replica of the input pair, so the pair and its loads share the headroom at every corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | data, 0.9 V common mode, from 50 ohm |
| outp, outn | output | data, vcm common mode, into 150 fF per side |
| ibias | input | 50 uA sunk from the bench into an NMOS diode |
| cancel_en | input | load cancellation on when high |
| ratio_code2, ratio_code1, ratio_code0 | input | cancellation ratio code, msb first; tie to 100 where nothing writes it |
| tst_en, tst_pol, tst_hold | input | gain check: test mode, input polarity, sampling switches open |
| mux_sel1, mux_sel0 | input | gain check channel |
| comp_clk | input | comparator clock, decision on the rising edge |
| comp_q | output | comparator decision, held by its SR latch |

The controller's pins are clk (100 MHz test clock), rst_n (asynchronous, active low), sdi, sen and sdo on the tester's side, and the control pins above on the analog side. spice/norvic_top.spice is the analog top level, and rtl/norvic_ctrl.sv (module norvic_ctrl) the controller.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 95 C |
| Bias current | 50 uA into ibias |
| Input common mode | 0.9 V |
| Input swing | 100 mV peak-to-peak differential |
| Source | 50 ohm per side |
| Load | 150 fF per side |
| Test clock | 100 MHz |

The figures below are taken at five corners of the kit:

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typ | tt | 1.2 V | 25 C | typical |
| slow_hot | ss | 1.08 V | 95 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| fast_hot | ff | 1.08 V | 95 C | bcs |

## Register map and serial protocol

The control register is written and read through one 8-bit frame. A frame is shifted msb first, one bit on each rising clk edge while sen is high. The tester sets sdi and reads sdo between rising edges, normally at the falling edge. sdo carries the status as it stood at the last rising clk edge before sen rose, so a frame that begins in the cycle after a start frame still reads the status from before the start. When sen falls, the frame updates the control register, except while a check runs, when the whole frame is ignored so that the channel and cancellation stay steady until the decision.

| Bit | Name | Reset | Write | Read |
|---|---|---|---|---|
| 0 | cancel_en | 1 | load cancellation on | as written |
| 2:1 | mux_sel | 00 | gain check channel | as written |
| 3 | start | 0 | 1 starts a check on channel 01 or 10 | 1 while a check runs |
| 4 | done | 0 | ignored | the last check finished |
| 5 | pass | 0 | ignored | the decision of the last check |
| 7:6 | reserved | 00 | ignored | 0 |

```
clk     _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~
sen     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______
sdi     ---<b7><b6><b5><b4><b3><b2><b1><b0>--------
sdo     -<s7><s6><s5><s4><s3><s2><s1><s0>----------
         ^ status loaded on the last         ^ register written on the first
           rising edge with sen low            rising edge with sen low
```

bN is bit N of the frame written and sN bit N of the status read. sdo changes on rising edges: s7 is on sdo from the last rising edge with sen low until the first shifting edge, and each later bit from one shifting edge to the next, half a period ahead of the sdi bit with the same index. A tester must therefore read sN at the falling edge at which it drives bN, which puts s7 at the falling edge on which sen rises.

A start clears done and pass. A start on channel 00 or 11, or while a check runs, starts nothing. A check sets done on the 37th rising edge after the edge that ends the start frame, so a frame whose sen rises after the 38th reads the result. The reset state is data mode with cancellation on, so a part that is never programmed passes data.

## Gain check

The check measures the change of one signal between the two input polarities, so the amplifier's offset cancels. In test mode the mux's series switches isolate the data pins and its test switches drive the gates from ladder taps at 0.75 vdd plus and minus vdd/120 (0.9 V and plus and minus 10 mV per side at 1.2 V). The controller then runs this sequence:

| Step | Cycles | Action |
|---|---|---|
| sample | 16 | tst_en high, tst_pol low (-20 mV differential), sampling switches closed |
| hold | 1 | tst_hold high, the top plates float |
| settle | 16 | tst_pol high (+20 mV) |
| compare | 1 | comp_clk high |
| resolve | 3 | comp_q through a two-stage synchroniser, then tst_en low, done and pass set |

The signal capacitor's bottom plate follows the mux channel, and the reference capacitor's bottom plate moves from one ladder tap to one 0.047 vdd higher (56.4 mV at 1.2 V), which is 20 mV times 10^(9/20). Every tap is a fixed fraction of vdd, so the decision depends on the gain alone.

| mux_sel | Sampled signal | Expected decision |
|---|---|---|
| 00 | none | data mode |
| 01 | outp | pass at 9 dB of gain and above |
| 10 | gp (unity gain) | fail, a self-check of the test path |
| 11 | none | reserved |

In the sign-off run the gaincheck testbench runs the whole circuit on transistors with the controller in ngspice's d_cosim, and checks channel 01, channel 10, and channel 01 with the gain lowered to about 10 dB and 8 dB by a bench resistor across the outputs, at every corner. Over 30 fixed-seed mismatch samples at typ and fast_hot (`make gaincheck_yield`, schematic core) no good part failed, and two 8 dB parts passed at fast_hot, which marks the check's resolution. The comparator's own offset is not cancelled (about 3 mV sigma), and a part with 11 dB of gain leaves 14.6 mV of margin.

## Performance

The table gives each row of the specification at the five corners, with the mismatch samples that the row names. Each cell holds the figure at typ, the worst figure in bold with its corner (or mismatch sample), and the least and greatest figures over the corners. The extracted-core column comes from the sign-off run (`signoff run signoff/norvic.toml`, build/signoff/norvic), in which every bench that instantiates the whole stage simulates the extracted core (capacitance only) with the bias and test blocks on the schematic, and the cmfb bench, whose rows are judged on the schematic, simulates the leaf cells' schematics. The schematic column comes from `make schematic-run`, the same benches on the schematic of every cell. The model column comes from the model bench of the sign-off run, with the model's parameters fitted at each corner. A row without a figure in a column was not run there. The sign-off tool's own table marks every figure "on the schematic", because the cells beside the core are schematics, and that mark does not describe the core.

<!-- specification table: typed out by doc/tables.py, do not edit -->
| Row | Limit | Model | Schematic | Extracted core |
|---|---|---|---|---|
| gain | at least 11 dB | 14.1, **11.5** (fast_hot), 11.5 to 14.8 | 14.1, **11.5** (fast_hot), 11.5 to 14.8 | 14.1, **11.5** (fast_hot), 11.5 to 14.8 |
| bandwidth | at least 1.2 GHz | 1.35, **1.18** (slow_hot), 1.18 to 1.52 | 1.81, **1.54** (slow_hot), 1.54 to 2.06 | 1.48, **1.27** (slow_hot), 1.27 to 1.68 |
| peaking | at most 1.5 dB | 0.635, **0.911** (slow_cold), 0.16 to 0.911 | 0.707, **1.19** (slow_cold), 0.0236 to 1.19 | 0.241, **0.584** (slow_cold), 0 to 0.584 |
| step_settled | at least 1 |  | **1** (every corner) | **1** (every corner) |
| peaking_mismatch | at most 1.5 dB |  | **0.888** (typ sample 4), 0.518 to 0.888 | **0.411** (typ sample 6), 0.158 to 0.411 |
| step_settled_mismatch | at least 1 |  | **1** (every sample) | **1** (every sample) |
| bandwidth_cancel_off (stretch) | reported, in GHz | 0.785, 0.713 to 0.949 | 0.858, 0.784 to 1.04 | 0.763, 0.697 to 0.93 |
| cancel_ratio | at most 0.99 |  | 0.607, **0.653** (slow_cold), 0.463 to 0.653 | 0.534, **0.575** (slow_cold), 0.409 to 0.575 |
| cmfb_phase_margin | at least 55 deg |  | 67.6, **60.0** (fast_cold), 60.0 to 75.9 | 67.6, **60.0** (fast_cold), 60.0 to 75.9 |
| startup | at least 1 |  | **1** (every corner) | **1** (every corner) |
| offset_sigma | at most 4 mV |  | **2.91** (typ, sigma of 30 samples) | **2.69** (typ, sigma of 30 samples) |
| power | at most 8.5 mW |  | **8.09** (typ) | **8.09** (typ) |
| eye_typical | at least 0.7 |  | **0.981** (typ) | **0.983** (typ) |
| eye_open | at least 0.01 |  | 0.981, **0.971** (slow_cold), 0.971 to 0.989 | 0.983, **0.98** (fast_cold), 0.98 to 0.986 |
| gain_check | at most 0 |  | **0** (every corner) | **0** (every corner) |
| model_bandwidth | at most 10 % | 8.61, **9.62** (slow_cold), 4.09 to 9.62 | 10.1, **11.0** (slow_cold), 4.57 to 11.0 | 8.61, **9.62** (slow_cold), 4.09 to 9.62 |
| logic_bench | at most 0 | **0** (Icarus) |  |  |
| logic_reset | at most 0 | **0** (Icarus) |  |  |
| flow_setup_slack | at least 0 ns |  |  | **1.79** (routed, slow and fast) |
| flow_hold_slack | at least 0 ns |  |  | **0.11** (routed, slow and fast) |
| flow_route_violations | at most 0 |  |  | **0** (routed, slow and fast) |
| bandwidth_stretch (stretch) | at least 1.8 GHz | **1.35** (typ) | **1.81** (typ) | **1.48** (typ) |
| eye_3g (stretch) | at least 0.01 |  | 0.986, **0.969** (slow_cold), 0.969 to 0.99 | 0.978, **0.851** (slow_hot), 0.851 to 0.987 |
<!-- end of specification table -->

The project's own rows, from the same runs:

<!-- own rows: typed out by doc/tables.py, do not edit -->
| Row | Limit | Schematic | Extracted core |
|---|---|---|---|
| cancel_ratio_100mhz | at most 0.99 | 0.592, **0.644** (slow_cold), 0.447 to 0.644 | 0.522, **0.568** (slow_cold), 0.396 to 0.568 |
| cmfb_loop_gain | at least 30 dB | 41.1, **33.1** (fast_hot), 33.1 to 43.9 | 41.1, **33.1** (fast_hot), 33.1 to 43.9 |
| cmfb_cm_error | at most 2 mV | 0.22, **1.01** (fast_hot), 0.22 to 1.01 | 0.22, **1.01** (fast_hot), 0.22 to 1.01 |
| cmfb_phase_margin_mismatch | at least 55 deg | **58.6** (fast_cold sample 1), 58.6 to 69.3 | **58.6** (fast_cold sample 1), 58.6 to 69.3 |
| cmfb_cm_error_mismatch | at most 20 mV | **15.0** (typ sample 4), 0.128 to 15.0 | **15.0** (typ sample 4), 0.128 to 15.0 |
| supply_to_cm_100mhz (stretch) | reported, in dB | -2.62, -6.54 to -1.48 | -3.36, -7.34 to -2.6 |
| supply_to_dm_100mhz_mismatch (stretch) | reported, in dB | -50.2 to -28.4 | -56.6 to -28.8 |
| cancel_toggle_cm_step | at most 50 mV | 25.0, **29.1** (slow_cold), 24.0 to 29.1 | 34.9, **39.0** (fast_cold), 31.1 to 39.0 |
| ratio_code_cm_settled | at most 50 mV |  | 0.22, **1.01** (fast_hot), 0.22 to 1.01 |
| pair_saturation | at least 50 mV | -20.8, **-88.0** (fast_hot), -88.0 to 45.9 | -8.77, **-84.5** (fast_hot), -84.5 to 55.9 |
| load_saturation | at least 50 mV | 23.9, **-67.1** (fast_hot), -67.1 to 98.8 | 31.3, **-65.2** (fast_hot), -65.2 to 105 |
| cmfb_load_saturation | at least 50 mV | 31.7, **-60.5** (fast_hot), -60.5 to 93.5 | 39.2, **-58.6** (fast_hot), -58.6 to 100 |
| loadsweep_least_load (stretch) | reported, in fF | 105, 96.8 to 133 | 53.1, 50.0 to 80.6 |
| loadsweep_bw_50ff (stretch) | reported, in GHz | 2.31, 1.96 to 2.31 | 1.86, 1.58 to 1.86 |
| loadsweep_bw_100ff (stretch) | reported, in GHz | 2.05, 1.74 to 2.05 | 1.66, 1.42 to 1.66 |
| loadsweep_bw_150ff (stretch) | reported, in GHz | 1.81, 1.54 to 1.81 | 1.48, 1.27 to 1.48 |
| loadsweep_bw_200ff (stretch) | reported, in GHz | 1.6, 1.37 to 1.6 | 1.31, 1.13 to 1.31 |
| loadsweep_bw_250ff (stretch) | reported, in GHz | 1.4, 1.21 to 1.4 | 1.17, 1.01 to 1.17 |
| loadsweep_bw_300ff (stretch) | reported, in GHz | 1.23, 1.07 to 1.23 | 1.04, 0.91 to 1.04 |
| loadsweep_peaking_50ff (stretch) | reported, in dB | 2.88, 2.49 to 2.88 | 1.55, 1.4 to 1.55 |
| loadsweep_peaking_100ff (stretch) | reported, in dB | 1.6, 1.44 to 1.6 | 0.788, 0.751 to 0.788 |
| loadsweep_peaking_150ff (stretch) | reported, in dB | 0.707, 0.689 to 0.707 | 0.241, 0.241 to 0.274 |
| loadsweep_peaking_200ff (stretch) | reported, in dB | 0.12, 0.12 to 0.177 | 0 (every corner) |
| loadsweep_peaking_250ff (stretch) | reported, in dB | 0 (every corner) | 0 (every corner) |
| loadsweep_peaking_300ff (stretch) | reported, in dB | 0 (every corner) | 0 (every corner) |
| noise_input_100mhz (stretch) | reported, in nV/sqrt(Hz) | 7.04, 5.84 to 7.88 | 6.98, 5.8 to 7.82 |
| noise_output_rms (stretch) | reported, in uV | 1124, 885 to 1124 | 1052, 845 to 1052 |
| noise_rsil_ratio (stretch) | reported | 1, 1 to 1 | 1, 1 to 1 |
| noise_rppd_ratio (stretch) | reported | 1, 1 to 1 | 1, 1 to 1 |
<!-- end of own rows -->

### Curves

The curves are drawn by doc/plots.py (`make plots`) from the sign-off run's own files, on the extracted core unless the caption says otherwise.

![Gain against frequency](norvic_response.png)

Differential gain into 150 fF per side with cancellation on and off, at typ and slow_hot.

![Step response](norvic_step20.png)

Differential output after a 20 mV differential input step, cancellation on, typ.

![Eye at 2 Gb/s](norvic_eye_2g.png)

Eye at 2 Gb/s, PRBS7 of 100 bits, 100 mV peak-to-peak from 50 ohm, folded at the 500 ps unit interval, typ, with the sampling phase that the eye measurement chose.

![CMFB loop gain](norvic_cmfb_loop.png)

Common-mode loop gain and phase by Tian's method at the load gates, cancellation on and off, leaf-cell schematics, typ.

![Supply transfer](norvic_supply.png)

Transfer from vdd to the output common mode and to the differential output, input at rest, typ. The differential transfer comes only from the drawn core's imbalance.

![Bandwidth and peaking against load](norvic_loadsweep.png)

Bandwidth and peaking against the load per side from 50 to 300 fF, cancellation on, at typ, at slow_hot and at slow_cold, the corner of the highest cancellation ratio. A load lighter than 150 fF is cancelled harder, so the peaking rises as the load falls. The least load per side for which the peaking stays at most 1.5 dB is the row loadsweep_least_load in the table of the project's rows.

![Output noise](norvic_noise.png)

Differential output noise density with 50 ohm at each input, 150 fF per side, cancellation on, typ.

![Layout of the core](norvic_core_layout.png)

The drawn core, 165.7 by 164.4 um: gain stage on the vertical axis with the CMFB above it, each conveyor beside the output that it cancels, the mux's tap beside the output pins, and three of the CMFB's capacitors in the lower corners.

### Noise

Noise comes from ngspice's .noise of the whole stage with cancellation on, with 50 ohm at each input and 150 fF per side. The input-referred density is taken with one source resistor as the input, so it holds both 50 ohm resistors and the mux's series switches. The integrated output noise runs from 1 MHz to 1.5 GHz. The noise bench also measures a lone rsil and a lone rppd of the kit against 4kTR, and both read 1.00, so the poly resistors are noisy in .noise. The figures are in the project's rows above (noise_input_100mhz, noise_output_rms). The comparator is clocked, and ngspice has no periodic noise analysis, so its noise is not given.

## Real-number model

model/norvic.sv (module norvic_model) models one output of the stage by symmetry, with the common mode held at vcm:

    Cnode dv/dt = gm (vg + vos)/2 - v/Rout + Cneg H(s) dv/dt
    Cneg = Af Am C1 R2/R3,  H(s) = 1/((1 + s/wy)(1 + s/wz))
    vg = gate voltage through the input pole F_IN,  outp, outn = vcm +- v

Cnode is the output's capacitance with cancellation off, load included. The y pole comes from C1 and the mirror gates on the diode, the z pole from R2 against z. The follower has no pole in the model, because the capacitor across R3 holds its transconductance flat past the stage's bandwidth. The test mode takes the ladder taps as fractions of vdd, samples the mux channel while tst_hold is low, and decides on the rising edge of comp_clk whether the channel's change exceeds the reference step. Offsets (VOS, VOS_COMP) are parameters.

The model bench (`model` in signoff/norvic.toml, model/fit.py) takes every parameter from runs at the corner being judged:

| Parameter | Taken from |
|---|---|
| GM, ROUT, CNODE | whole stage with cancellation off: the output impedance per side under an antiphase current probe (one-pole fit), and the low-frequency gain |
| F_IN | the same run, the gate voltage against the source (one-pole fit) |
| AM, F_Y | one VCII- cell with both outputs held at vcm and a test current into y: the copy into nb (one-pole fit) |
| R2, F_Z | the same run, the y-to-z transimpedance (two-pole fit), divided by AM |
| AF, R3 | the same run, the follower's gain from z to x and its output current per volt at z, at 100 to 200 MHz |
| C1 | a lone copy of C1 in the same run |

R2 is the y-to-z transimpedance over AM, so it holds the z copy's current ratio of 2 over the y1 copy. The conveyor cell is the schematic with the drawn wiring of the extracted core's conveyors added to its nets as capacitors to ground. The bench then runs the model in Icarus, a sine at each frequency from 100 MHz to 10 GHz, and compares its bandwidth with the whole stage's ac run at the same corner. The model's figures are in the model column of the table above. Against the extracted core the model reads 4.1 to 9.6 % low (sign-off run), and against the schematic, which peaks more, 4.6 to 11.0 % low (`make schematic-run`), because the model has no phase lead from the follower. The row is judged on the extracted core. Its parameters in the sign-off run follow.

<!-- model parameters: typed out by doc/tables.py, do not edit -->
| Parameter | Unit | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| GM | mS | 11.5 | 9.25 | 11.5 | 13.9 | 10.2 |
| ROUT | ohm | 442 | 484 | 473 | 393 | 369 |
| CNODE | fF | 451 | 455 | 460 | 449 | 444 |
| F_IN | GHz | 5.83 | 5.71 | 5.58 | 5.87 | 6.23 |
| C1 | fF | 152 | 167 | 167 | 137 | 137 |
| R2 | ohm | 786 | 836 | 892 | 725 | 675 |
| R3 | ohm | 202 | 219 | 219 | 186 | 185 |
| AF |  | 0.435 | 0.406 | 0.433 | 0.456 | 0.387 |
| AM |  | 0.942 | 0.913 | 0.904 | 0.965 | 0.952 |
| F_Y | GHz | 1.77 | 1.43 | 1.53 | 2.11 | 1.78 |
| F_Z | GHz | 3.99 | 3.41 | 3.4 | 4.71 | 4.3 |
<!-- end of model parameters -->

## Controller implementation

The controller is taken through the kit's stock OpenROAD flow by flow/run.sh (`make flow`) and timed after routing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with derates of 0.95 early and 1.05 late. The die is 150 by 150 um with 144 cells.

| Ports | Constraint |
|---|---|
| clk | 10 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| sdi, sen | input delay 0 to 2 ns after the falling clk edge, driven by sg13g2_buf_4 |
| sdo | output delay 1 ns (max) and -1 ns (min) to the falling clk edge, 50 fF |
| cancel_en, tst_en, tst_pol, tst_hold, mux_sel[1:0], comp_clk | output delay 6 ns (max) and 0 ns (min) to the rising clk edge, 20 fF |
| rst_n, comp_q | asynchronous, at most 5 ns to the first synchroniser stage, no hold check |

A tester on the 100 MHz clock must change sdi and sen within 2 ns after the falling edge and read sdo at the falling edge with at most 1 ns of setup and hold. The analog block has 4 ns of the period after the controller's outputs settle.

## Known limits

- At 1.08 V with the 0.9 V input common mode, the input pair and its loads cannot both keep 50 mV of saturation margin over the eye pattern. At fast_hot the margins are -84.5 mV for the pair, -65.2 mV for the fixed loads and -58.6 mV for the controlled loads, and at slow_hot -62.8, -33.8 and -5.4 mV (sign-off run, extracted core). At fast_cold they are 55.9, 105.4 and 100.1 mV. The eye, gain and bandwidth rows still hold at every corner. The margins are estimates from node voltages (see the project's rows).
- The ratio code trims the negative capacitance in steps of 0.05 to 0.13 of code 4's value, and code 7 reaches 1.19 to 1.22 times it, short of equal steps of at most 0.12 and a span to 1.35 (vcii bench, schematic). Every code is above the one below. Code 4 is the untrimmed design, and the figures above are all at code 4.
- At the crossing of slow devices with fast passives at 1.08 V and 95 C (outside the five corners) the bandwidth is 1.205 GHz at code 4, and at fast devices with slow passives at 1.32 V and -40 C one of 20 mismatch samples peaks by 1.57 dB (`make crossings` and a 20-sample run of the crossings configuration, extracted core). Both follow the cancellation ratio's spread with the passives, which a code chosen per part is meant to take out.
- The output common mode moves by up to 39 mV within a few nanoseconds of a 0.1 ns cancel_en edge (startup bench of the sign-off run, extracted core), and further with a slower edge. Driven from a minimum-size kit buffer it fails the 50 mV of the cancel_toggle_cm_step row. It moves by up to about 240 mV after a code change (codestep bench, schematic; design notes, Output common mode after a code change), and has settled within 1 us in both cases (start-up and code-change rows). cancel_en and the code are static settings, so data should not be received across a change.
- A next stage lighter than 150 fF per side is cancelled harder. The peaking stays at most 1.5 dB down to 53 fF per side at typ and down to 81 fF at slow_cold, the locked corner of the highest cancellation ratio (load sweep of the sign-off run, extracted core), but only down to 136 fF at ff_wcs and 138 fF at ss_high_cold (`make crossings`, extracted core).
- The comparator's offset is not cancelled, so parts within about 1 dB of the 9 dB threshold can be decided either way.
- Noise figures come from .noise, since ngspice has no periodic noise analysis. The noise of the clocked comparator is not given.
