# Norvic post-amplifier

Norvic is a fully differential post-amplifier for the receive path of an optical link, on IHP SG13G2. An NMOS pair with PMOS current-source loads and an rsil shunt gives 11.6 to 14.8 dB of gain into the next stage's 150 fF per side. Two VCII- cells, each connected as a negative impedance converter with Z1 = 1/sC1, Z2 = R2 and Z3 = R3, present about -Af Am C1 R2/R3 at each output and cancel about half of its capacitance. A common-mode feedback loop holds the output level, a bias block distributes one 50 uA bench current, and a test block with an rppd ladder, an analog mux and a StrongARM comparator lets a tester check the gain through the serial register of a SystemVerilog controller.

Every device is the kit's sg13_lv MOS, rppd, rsil or cap_cmim. The core (gain stage, CMFB and both VCII- cells) is drawn in Magic and carried through DRC, LVS and a capacitance extraction. The bias block, the test block and the controller are delivered as schematics and RTL.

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

Each VCII- cell couples its output n through C1 into the diode input y of an NMOS mirror. The mirror copies the y current to z, where R2 turns it into a voltage, and to a second output that sinks the same current from the other output nb. A source follower, AC-coupled from z, copies the voltage to x, where R3 sets its current, and its drain returns that current to n. For a differential signal the C1 current and the copy from the other cell cancel, and each output sees the follower's current as a negative capacitance. A capacitor across R3 holds the follower's transconductance flat past the stage's bandwidth. With cancel_en low, a PMOS switch ties the z copy's source to z and a replica sink takes over R2's current, so z and every DC current keep their values.

The output common mode is held at vcm = vsrc + 0.46 (vdd - vsrc), where vsrc is the source voltage of a replica of the input pair, so the pair and its loads share the headroom at every corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | data, 0.9 V common mode, from 50 ohm |
| outp, outn | output | data, vcm common mode, into 150 fF per side |
| ibias | input | 50 uA sunk from the bench into an NMOS diode |
| cancel_en | input | load cancellation on when high |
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

The control register is written and read through one 8-bit frame. A frame is shifted msb first, one bit on each rising clk edge while sen is high. The tester sets sdi and reads sdo between rising edges, normally at the falling edge. sdo carries the status as it stood when sen rose. When sen falls, the frame updates the control register, except while a check runs, when the whole frame is ignored so that the channel and cancellation stay steady until the decision.

| Bit | Name | Reset | Write | Read |
|---|---|---|---|---|
| 0 | cancel_en | 1 | load cancellation on | as written |
| 2:1 | mux_sel | 00 | gain check channel | as written |
| 3 | start | 0 | 1 starts a check on channel 01 or 10 | 1 while a check runs |
| 4 | done | 0 | ignored | the last check finished |
| 5 | pass | 0 | ignored | the decision of the last check |
| 7:6 | reserved | 00 | ignored | 0 |

```
clk     _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_
sen     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_________
sdi     ---< b7>< b6>< b5>< b4>< b3>< b2>< b1>< b0>---
sdo     ---< s7>< s6>< s5>< s4>< s3>< s2>< s1>< s0>---
                                            ^ register written on the first
                                              rising edge with sen low
```

A start clears done and pass. A start on channel 00 or 11, or while a check runs, starts nothing. A check takes 37 cycles from the edge that ends the start frame to done, so a frame that starts later reads the result. The reset state is data mode with cancellation on, so a part that is never programmed passes data.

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
<!-- end of specification table -->

The project's own rows, from the same runs:

<!-- own rows: typed out by doc/tables.py, do not edit -->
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

Bandwidth and peaking against the load per side from 50 to 300 fF, cancellation on, typ and slow_hot.

![Output noise](norvic_noise.png)

Differential output noise density with 50 ohm at each input, 150 fF per side, cancellation on, typ.

![Layout of the core](norvic_core_layout.png)

The drawn core, 153.6 by 173.0 um: gain stage on the vertical axis with the CMFB above it and the two conveyors left and right.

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

The conveyor cell is the schematic with the drawn wiring of the extracted core's conveyors added to its nets as capacitors to ground. The bench then runs the model in Icarus, a sine at each frequency from 100 MHz to 10 GHz, and compares its bandwidth with the whole stage's ac run at the same corner. The model's figures are in the model column of the table above. Its parameters in the sign-off run follow.

<!-- model parameters: typed out by doc/tables.py, do not edit -->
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

- Bandwidth at slow_hot and slow_cold is below 1.2 GHz on the extracted core (see the table). The drawn wiring on the outputs and in the conveyors cuts the negative capacitance above 1 GHz.
- At 1.08 V with the 0.9 V input common mode, the input pair and its loads cannot both keep 50 mV of saturation margin over the eye pattern at fast_hot. The eye, gain and bandwidth rows still hold there.
- The output common mode moves by up to about 160 mV for less than 1 us after a cancel_en edge. cancel_en is a static setting, so data should not be received across its edge.
- The comparator's offset is not cancelled, so parts within about 1 dB of the 9 dB threshold can be decided either way.
- Noise figures come from .noise, since ngspice has no periodic noise analysis. The noise of the clocked comparator is not given.
