# Norvic

Norvic is a fully differential post-amplifier for the receive path of an optical link, on IHP SG13G2. One resistively loaded NMOS pair gives about 13 dB of gain into the next stage's 150 fF per side, and two VCII- cells connected as negative impedance converters cancel part of that load, so the stage keeps its bandwidth above 1.2 GHz at every corner. A common-mode feedback loop holds the output level, a bias block distributes one 50 uA bench current, and a test block with an rppd ladder, an analog mux and a StrongARM comparator lets a tester check the gain through a serial register of the SystemVerilog controller.

Every device is the kit's sg13_lv MOS, rppd, rsil or cap_cmim. Leaf cells are xschem schematics, the levels above them are hand-written SPICE, and the benches are plain ngspice decks.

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
  ibias 50 uA -->[bias]--> ibn, ibp, ibl into the core's own reference devices; vcm from a pair replica

  mux channel (outp or gp) --> sampling capacitors --> [StrongARM] <-- ladder threshold step
                                                             |
  clk, rst_n, sdi, sen, sdo <-->[controller]<-- comp_q ------+
                                --> cancel_en, tst_en, tst_pol, tst_hold, mux_sel[1:0], comp_clk
```

Each VCII- cell couples its output n through C1 into the diode input y of an NMOS mirror. The mirror copies the y current to z, where R2 turns it into a voltage, and to a second output that sinks the same current from the other output nb. A source follower, AC-coupled from z and biased by its own replica, copies the voltage to x, where R3 sets its current, and its drain returns that current to n. For a differential signal each output then sees about -Af C1 R2/R3. With cancel_en low, a switch in the z copy's source opens and a matched sink takes over R2's current through a second switch, so z and every DC current keep their values from one state to the other. Two small inverters in each cell drive the two switches so that, for a cancel_en edge of about 0.1 ns, the hand-over is make-before-break on both edges. A slower edge, such as a minimum-size kit buffer gives this pin, breaks before it makes on the rising edge, and z and the output common mode move further until the CMFB restores them. ratio_code2 to ratio_code0 trim R2, a fixed rppd at z in series with segments of one, two and four units at its vdd end, each bypassed by a PMOS, so the negative capacitance rises with the code. Code 100 is the untrimmed design, and every testbench ties the code to 100.

The output common mode is held at vcm = vsrc + 0.46 (vdd - vsrc), where vsrc is the source voltage of a replica of the input pair. The outputs therefore sit between the pair's source and vdd, with the pair and its loads sharing the headroom at every corner. Bias enters the core as three currents (ibn, ibp, ibl), each into its reference device beside its mirrors, and each conveyor has its own local reference.

## Results

Sign-off run of `signoff run signoff/norvic.toml` at the corners typ (tt, 1.2 V, 25 C), slow_hot (ss, 1.08 V, 95 C), slow_cold (ss, 1.08 V, -40 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.08 V, 95 C), with the mismatch samples the rows name, made on the design as landed and repeated by .ci/run on a clean clone. Every bench that instantiates the whole stage simulates the extracted core (capacitance only) with the bias and test blocks on the schematic. The cmfb bench, whose rows the specification judges on the schematic, opens the loop between the leaf cells and so simulates their schematics. The verdict of that run is SIGNOFF OPEN, with only the project's three saturation rows open, each printed as unmet with its out_of_reach records. signoff/pending also lists figures outside the sign-off run: the steps and span of the ratio code (vcii bench, schematic), the outputs' wiring and the slow_hot bandwidth against the compact core's aims, and the peaking at the crossing ff_wcs in mismatch. The offset on the schematic is held by signoff/norvic_schematic.toml (2.91 mV over 30 samples). The datasheet (doc/datasheet.md) gives every row with the model's, the schematic's and the extracted core's figures side by side.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Differential gain | at least 11 dB | 11.52 dB | fast_hot | met, extracted core |
| Bandwidth, cancellation on | at least 1.2 GHz | 1.267 GHz | slow_hot | met, extracted core (1.366 GHz at slow_cold, 1.476 GHz at typ) |
| Peaking | at most 1.5 dB | 0.58 dB | slow_cold | met, extracted core |
| Settled 20 mV step | 1 | 1 | every corner | met, extracted core |
| Peaking, 20 mismatch samples | at most 1.5 dB | 0.41 dB | typ | met, extracted core |
| Settled step, 20 mismatch samples | 1 | 1 | typ | met, extracted core |
| Cancellation ratio, worst from 20 MHz to 5 GHz | at most 0.99 | 0.57 | slow_cold | met, extracted core |
| CMFB phase margin, cancellation on and off | at least 55 deg | 60.0 deg | fast_cold | met, schematic |
| Start-up and cancel_en toggle | 1 | 1 | every corner | met, extracted core |
| Input offset sigma, 30 samples | at most 4 mV | 2.69 mV | typ | met, extracted core (2.91 mV on the unit schematics, signoff/norvic_schematic.toml) |
| Power at 1.2 V | at most 8.5 mW | 8.09 mW | typ | met, extracted core |
| Eye at 2 Gb/s, typical | at least 0.70 | 0.983 | typ | met, extracted core |
| Eye open at 2 Gb/s | at least 0.01 | 0.980 | fast_cold | met, extracted core |
| Gain check decisions | 0 errors | 0 | every corner | met, extracted core |
| Model bandwidth against transistors | at most 10 % | 9.6 % | slow_cold | met, model against the extracted core |
| Controller bench failures | at most 0 | 0 | Icarus | met, around the model |
| Controller outputs unknown after reset | at most 0 | 0 | Icarus | met |
| Controller setup slack after routing, 5 % derate | at least 0 ns | 1.79 ns | slow | met, routed controller |
| Controller hold slack after routing, 5 % derate | at least 0 ns | 0.11 ns | fast | met, routed controller |
| Controller routing violations | at most 0 | 0 | | met, routed controller |
| Bandwidth, cancellation off (reported) | | 0.70 GHz | slow_hot | |
| Stretch: bandwidth at typical | at least 1.8 GHz | 1.48 GHz | typ | missed (stretch) |
| Stretch: eye open at 3 Gb/s | at least 0.01 | 0.851 | slow_hot | met (stretch) |

The project's own rows in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Cancellation ratio at 100 MHz | at most 0.99 | 0.57 | slow_cold | met, extracted core |
| CMFB loop gain | at least 30 dB | 33.1 dB | fast_hot | met, schematic |
| Output common-mode error | at most 2 mV | 1.01 mV | fast_hot | met, schematic |
| CMFB phase margin, 30 samples at typ and fast_cold | at least 55 deg | 58.6 deg | fast_cold | met, schematic |
| Output common-mode error, 30 samples at typ and fast_cold | at most 20 mV | 15.0 mV | typ | met, schematic |
| Common-mode move at a 0.1 ns cancel_en edge through 200 ohm (startup bench) | at most 50 mV | 39.0 mV | fast_cold | met, extracted core |
| Output common mode from 1 us after a ratio code change | at most 50 mV | 1.0 mV | fast_hot | met, extracted core |
| Saturation margin of the input pair on the eye | at least 50 mV | -84.5 mV | fast_hot | missed, out of reach (three records), extracted core |
| Saturation margin of the fixed loads | at least 50 mV | -65.2 mV | fast_hot | missed, out of reach (three records), extracted core |
| Saturation margin of the controlled loads | at least 50 mV | -58.6 mV | fast_hot | missed, out of reach (three records), extracted core |
| Supply to output common mode at 100 MHz (reported) | | -2.6 dB | slow_cold | |
| Supply to differential output at 100 MHz, 20 samples (reported) | | -28.8 dB | typ | |
| Lightest load per side with at most 1.5 dB of peaking (reported) | | 80.6 fF | slow_cold | typ 53.1 fF, slow_hot 50 fF or less |
| Input-referred noise at 100 MHz (reported) | | 5.8 to 7.8 nV/sqrt(Hz) | | typ 7.0 |
| Output noise, 1 MHz to 1.5 GHz (reported) | | 0.84 to 1.05 mV rms | | typ 1.05 |

signoff/norvic_core.toml judges the drawn core alone: the kit's DRC, LVS against spice/norvic_core.spice, the capacitance extraction, and one row, the core's gain into 150 fF with ideal bias currents (at least 11 dB at every corner). doc/norvic_core_layout.png shows the core (165.7 by 164.4 um). signoff/norvic_schematic.toml holds the offset row on the leaf schematics, where the specification judges it, with the gain stage, the CMFB and the conveyors drawn as the layout's units, so that each unit takes its own mismatch draw.

Everything not met or not built yet is listed in signoff/pending, with its reason.

## Controller flow

The controller (rtl/norvic_ctrl.sv, top module norvic_ctrl) is taken from RTL to GDS by the stock OpenROAD-flow-scripts flow at $FLOW_HOME=/opt/orfs/flow on the ihp-sg13g2 platform. flow/run.sh runs it (`make flow`) in build/flow, or in $SIGNOFF_DIR/flow under sign-off, from a clean work folder with OR_SEED fixed at 42, and then times the routed design once at the slow corner (1.08 V, 125 C) and once at the fast corner (1.32 V, -40 C). Each session loads one corner's Liberty, flow/constraint.sdc and the flow's RCX parasitics of the routed design (6_final.spef), with propagated clocks and derates of 0.95 early and 1.05 late on cells and nets. flow/figures.py prints the worse slack of the two corners and the detailed router's final violation count, which is taken from its log and must agree with the entries of its DRC report. The bench flow in signoff/norvic.toml runs `make -s flow`. The flow repairs timing at both corners (CORNERS = slow fast) with a hold margin of 0.1 ns.

| Item | Value |
|---|---|
| Clock | clk, 10 ns (100 MHz test clock) |
| Die | 150 by 150 um |
| Core | 109.44 by 105.84 um, from (20.16, 22.68), 28 rows |
| Cells | 144 without fillers: 29 registers, 73 multi-input gates, 8 inverters, 22 repair buffers, 9 clock buffers, 3 clock inverters (2528 fillers) |
| Wire length | 3366 um |
| Wall time | about 1 minute on 2 cores (50 s of it the ORFS flow) |

| Ports | Constraint | Reason |
|---|---|---|
| all inputs | driven by sg13g2_buf_4 | |
| sdi, sen | input delay 0 to 2 ns after the falling clk edge | the tester changes them after the falling edge |
| sdo | output delay 1 ns (max) and -1 ns (min) to the falling clk edge, 50 fF load | the tester reads sdo before the falling edge with 1 ns setup and 1 ns hold, through the chip's test pad buffer |
| cancel_en, tst_en, tst_pol, tst_hold, mux_sel[1:0], comp_clk | output delay 6 ns (max) and 0 ns (min) to the rising clk edge, 20 fF load | the analog block's switch and comparator gates with their wiring, and 6 ns of the period left to its level shift and wiring |
| rst_n, comp_q | at most 5 ns to the first synchroniser stage, clock latency ignored, no hold check | asynchronous to clk, each into its own two-stage synchroniser |

Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. The worst setup path runs from sen, which arrives 7 ns into the period, to the check sequence. The worst hold path is within the serial shift register at the fast corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help` is its manual). It runs the benches in signoff/norvic.toml at the corners of the locked limits, holds every figure to the specification, and ends with one verdict line. Only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

Build everything and sign off:

    make signoff

Run the project's own tests (measurement scripts, known-answer decks):

    make test

Draw the datasheet plots from a sign-off run's files (build/signoff/norvic by default, or the --out folder of `signoff sim` given as PLOTS_RUN) into doc/ or PLOTS_OUT:

    make plots PLOTS_RUN=build/datasheet

Every plot's title names the netlist and the corners of the run it was drawn from. The script fails, and writes no plot, when a file it needs is missing or cannot be read.

`bash .ci/run` does both from a clean build, after installing the packages it uses, and prints signoff/pending. The tools it expects on the machine are ngspice 45, xschem, Magic 8.3, Icarus Verilog 13, OpenROAD-flow-scripts under /opt/orfs/flow (with its OpenROAD, Yosys and KLayout) and the IHP SG13G2 kit under $PDK_ROOT. On a clean clone with 8 cores and an empty HOME the whole run took 24 minutes 1 second of wall time, most of it the sign-off of signoff/norvic.toml with its mismatch samples and its three planted faults (the ORFS flow takes about a minute, the controller testbench half a minute). Its figures are the ones in the results table above, identical to the local sign-off run, and the plots it draws into build/plots are identical to those in doc/. The drawn core's own configuration and the schematic offset configuration take under a minute each.

## Checks

Every check of the sign-off is made by `signoff` and none is repeated by the project. The project's own tests cover only what it measures itself: the post scripts of the benches (benches/measure.py), the reader of the flow's reports (flow/figures.py) and the known-answer decks in tests/cases.

The layout rules that matter most for this stage, the 20 um limit from any N+ area to a substrate tie (LU.b) and the wider spacing beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), are held in the kit's KLayout DRC deck, which signoff's drc check runs on the drawn core. LU.b is in the deck's latch-up table, and the wide-line rules are in its metal tables, TM2.bR among the deck's recommended rules. The project therefore writes no rule measurement of its own, because it would only repeat a check that signoff makes. The core is drawn so that these rules hold by construction: every NMOS row has its own substrate-tie rail, every n-well its tie strip, no metal is wider than 2.5 um, and TopMetal2 is not used.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols (norvic_vcii and norvic_bias are hand-written; norvic_gm, norvic_cmfb, norvic_tap, norvic_ladder, norvic_mux and norvic_comp are typed out by the scripts in xschem/typed, `make schematics`, and the symbols by xschem/box_symbol.sh). The gain stage, the CMFB and the conveyor show each drawn unit as its own instance |
| spice | hand-written levels above the leaves: norvic_core, norvic_test, norvic_top |
| layout | the core's Magic scripts, one a block (norvic_gm.tcl, norvic_cmfb.tcl, norvic_vcii.tcl, norvic_tap.tcl) over the shared procedures in shared.tcl, with norvic_core.tcl placing and joining them; the step that adds EXTBlock over the rppd bodies (extblock.py) and the script that draws doc/norvic_core_layout.png (plot.py, `make plot`) |
| rtl | test controller (norvic_ctrl.sv) and the rule that builds the co-simulation |
| tb | the controller's self-checking testbench around the model (norvic_ctrl_tb.sv), its reset test (norvic_ctrl_reset_tb.sv) and the rule that runs both (`make logic`) |
| model | the real-number model (norvic.sv), its small-signal testbench (bandwidth_tb.sv), the block decks it is fitted from (stage.sp, conveyor.sp) and the fit (fit.py) |
| flow | the controller's ORFS configuration (config.mk, constraint.sdc, track and routing scripts, the filler step), run.sh, the after-route timing (timing.tcl) and the figures' reader (figures.py) |
| benches | ngspice decks, the co-simulation wrapper and tester, the PRBS7 generator with its generated patterns, and measure.py |
| signoff | sign-off configurations (norvic.toml, norvic_core.toml, norvic_schematic.toml), copies of the locked limits, the records of the attempts behind the out_of_reach rows (attempts/), pending list |
| tests | tests of the measurement code, known-answer decks (tests/cases) and planted faults (tests/faults) |
| doc | datasheet, design review table, design notes, the picture of the drawn core, the datasheet plots with their script (plots.py) and the script that types the datasheet's tables (tables.py, `make datasheet`) |
