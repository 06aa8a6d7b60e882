Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who worked concrete cases through it by hand. Each finding below was checked against the plan's numbers and the kit's models, and the plan was changed as the fix column says. No limit was eased. The last column names the bench or run that now covers the finding, and the figures of that run are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - slow_hot with cancellation on: the output resistance rises by about 40 % (rsil at wcs and +3100 ppm/K) while the follower gain and its 1/gm cut the negative capacitance, so the bandwidth falls to 1.0 to 1.1 GHz.
     - slow_hot is the design point. The cancellation is sized with the follower gain and R3 including the follower's 1/gm.
     - ``ac`` bench at every corner (bandwidth, peaking, settled step) and over 20 mismatch samples (peaking_mismatch, step_settled_mismatch).
   * - R2
     - serious
     - typical: C1 and the mirror gates on the y input put the conveyor's y pole near 2 GHz, and the delayed cancellation gives about 1.8 dB of peaking.
     - Conveyor poles above 5 GHz at typical and 4 GHz at slow_hot, output Q below 0.9, ratio at most 0.6. A common-gate y input is allowed.
     - ``ac`` bench peaking and settled step at every corner and in mismatch. The conveyor poles are below the target (see the design notes). The real-number model carries the y and z poles, and its bandwidth is held within 10 % of the extracted core's at every corner (model_bandwidth row).
   * - R3
     - serious
     - typical eye: a full data edge needs more current in C1 than the y bias and more follower swing than its bias, so the conveyor slews on every edge.
     - y branch and follower biased well above the edge currents.
     - ``eye`` and ``eye3g`` benches; the ``ac`` bench prints the 100 mV step (step100 figures).
   * - R4
     - serious
     - typical, mismatch: small fast mirror devices put 3.2 mV of input-referred offset on the outputs, 4.3 mV in total.
     - Mirrors degenerated, and a conveyor share of 1 mV in the offset budget.
     - ``offset`` bench, 30 samples (offset_sigma). The first cut AC-couples the follower gate instead of degenerating the mirrors (see the design notes).
   * - R5
     - serious
     - gain check on an 11 dB part with 3.1 mV of offset sigma: the amplifier's offset lands on the comparison, and about 18 % of good parts fail.
     - Sampled check: the change of one signal between the two input polarities is compared with the threshold, so the amplifier's offset cancels. Comparator offset sigma held to 3 mV.
     - ``gaincheck`` bench at every corner. The false-fail rate over 30 mismatch samples is a make target that is not written yet.
   * - R6
     - serious
     - slow_cold, channel 10: a two-pair comparator with inputs at different common modes passes the unity-gain channel.
     - One input pair behind the sampling capacitors, both inputs at one ladder tap on every channel.
     - ``gaincheck`` bench at every corner, which expects a fail on channel 10.
   * - R7
     - serious
     - 1.08 V, cancel_en falling: the conveyor DC leaves the outputs, the common mode moves more than 0.1 V, and switching back can put the followers in triode.
     - cancel_en low closes a switch across R2, so the DC currents do not change. CMFB loop gain at least 30 dB.
     - ``startup`` bench, which toggles cancel_en off and on with a 50 mV window in both states.
   * - R8
     - serious
     - slow_hot, CMFB: the output pole is too low to be the second pole, and the sense node's pole costs 24 to 41 degrees more.
     - Load-gate node made the dominant pole with a cap_cmim, unity gain at most 0.7 times the output pole.
     - ``cmfb`` bench at every corner, cancellation on and off (cmfb_phase_margin).
   * - R9
     - serious
     - a loop break between the error amplifier and the load gates removes the second pole, so the margin reads about 18 degrees high.
     - Tian's two-injection loop gain at that node with the loop closed.
     - ``cmfb`` bench, and the known-answer test of the margin calculation on an ideal two-pole loop (tests/cases/tian_twopole.sp).
   * - R10
     - moderate
     - a single-ended probe at outp sees C1 (1 - R2/R3), so a true ratio of 1.1 reads 0.44 to 0.65 and passes while the stage latches.
     - The outputs are driven in antiphase with the input at rest.
     - ``cancel`` bench, and the known-answer test with an ideal negative capacitor at a ratio of 1.1 (tests/cases/cancel_negcap.sp).
   * - R11
     - serious
     - fast and hot at 1.08 V: with z fixed and the outputs low, the follower enters triode at the bottom of each half-bit and cancellation collapses with the signal.
     - z referenced by a replica follower, vcm chosen for 50 mV of saturation margin at the signal peaks.
     - ``eye`` bench at fast_hot, which is now a locked corner (eye ratio 0.989 on the schematic).

Review of the first cut
-----------------------

The first cut was simulated at the five corners, at crossings and over 60 mismatch draws, and its netlists and benches were read. The findings and their fixes follow. Figures are from the schematic, in the run named in the last column: ``build/sim-a`` is ``signoff sim signoff/norvic.toml ac cmfb startup eye cancel --corner typ,fast_hot,slow_hot,slow_cold,fast_cold --samples 0 -j 8 --out build/sim-a``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - fast_hot (ff, 1.08 V, 95 C): gain 9.31 dB against 11 dB. vcm = 0.55 vdd leaves the outputs at 0.60 V while the 0.9 V input common mode lifts the tail to 0.38 V, so the pair leaves saturation, and the output resistance falls to 375 ohm.
     - vcm follows a replica of the pair's source, vcm = vsrc + 0.46 (vdd - vsrc), and the loads run at half their first density. Gain is 11.58 dB at fast_hot and 13.09 to 14.84 dB elsewhere on the extracted core (``signoff run signoff/norvic.toml``). The 50 mV saturation margin is not reached at fast_hot and slow_hot: the design notes show that the pair's and the load's margins cannot both hold with a 0.9 V input common mode at 1.08 V, and the three rows stand in signoff/pending with their figures.
     - gain row at every corner; pair_saturation, load_saturation and cmfb_load_saturation rows on the eye (``build/sim-a``).
   * - C2
     - serious
     - one VCII- cell alone at typ: y-to-z transimpedance 3 dB down near 0.7 GHz, follower gain 0.46, so cancellation moves the bandwidth only from 1.15 to 1.48 GHz.
     - A low-resistance y input (335 ohm), z loaded only by R2, the mirror drain and a small coupling capacitor, and a follower with its own bias. The transimpedance corner is 2.55 GHz and the y input's 3.39 GHz at typ on the schematic. On the drawn core the z copy is now twice the diode into half of R2, and the follower gives more current per volt at z with a larger capacitor across R3, so the extracted bandwidth is 1.46 GHz at typ and 1.25 GHz at slow_hot (sign-off run). The stretch row of 1.8 GHz is missed (attempts in the design notes, Bandwidth at the slow corners).
     - ``vcii`` bench and its pole table in the design notes; bandwidth and peaking rows at every corner.
   * - C3
     - moderate
     - the cancel ratio read at 100 MHz only misses a ratio that peaks inside the band.
     - The ratio is the worst from 20 MHz to 5 GHz, with the 100 MHz value beside it.
     - cancel_ratio and cancel_ratio_100mhz rows; a known-answer test of measure.py with a ratio that peaks in band.
   * - C4
     - serious
     - a reference step built at half size passes channel 01 and fails channel 10 at every corner, so errors stays 0 while a 5 dB part would pass.
     - The gaincheck bench adds checks with the gain lowered to about 10 dB (must pass) and 8 dB (must fail) by a bench resistor found from the bench's own gain measurement.
     - gain_check row at every corner.
   * - C5
     - moderate
     - comparator offset sigma 3.4 mV against its 3 mV share, and the false-fail rate not measured.
     - The gaincheck_yield make target runs the check over 30 mismatch samples at typ and fast_hot and prints the comparator's offset sigma beside the count.
     - ``make gaincheck_yield``, recorded in the design notes.
   * - C6
     - minor
     - a 100 mV step from rest is 15 to 22 % short of the small-signal gain (compression).
     - None needed.
     - step100 figures of the ac bench.
   * - C7
     - moderate
     - supply ripple reaches the output common mode at +8 dB at 100 MHz, because the CMFB capacitor holds the controlled loads' gates to vss.
     - Both CMFB capacitors return to vdd.
     - ``psrr`` bench figures (design notes, Supply ripple on the output common mode).
   * - C8
     - serious
     - the CMFB steers only 7 to 14 % of each load, so at fast_cold its part reaches zero current in 2 of 60 draws.
     - The controlled part carries 51 to 58 % of the load current (``build/sim-a``), 17 fixed units against 92 um controlled.
     - cmfb_phase_margin_mismatch and cmfb_cm_error_mismatch rows over 30 samples at typ and fast_cold.
   * - C9
     - serious
     - the followers' gate bias hangs on one shared node, so their current spreads by 13 % sigma and the z-node PMOS source enters triode on the slow_cold eye.
     - Each follower has its own PMOS source, replica (M9, R5) and coupling capacitor, and z has no PMOS source.
     - conveyor saturation margins printed on the eye (sat_m1_mv to sat_m10_mv).
   * - C10
     - serious
     - the CMFB error amplifier is in triode at 1.08 V, with 8 to 9 mV of common-mode error and 25 to 29 dB of loop gain.
     - Input devices and tail at 0.5 um with the tail at low density, and the mirror's width set between its two error signs. Common-mode error 0.15 to 1.15 mV and loop gain 33.0 to 43.6 dB (``build/sim-a``).
     - cmfb_cm_error and cmfb_loop_gain rows at every corner.
   * - C11
     - serious
     - the core's mirrors take gate voltages from single small diodes outside the core.
     - Bias enters the core as currents (ibn, ibp, ibl). The tail reference with its pair replica, the load unit and the PMOS unit sit in the gain stage beside their mirrors, and each conveyor has its own local reference.
     - the drawn core, whose layout puts the references beside their mirrors.
   * - C12
     - minor
     - the CMFB capacitor is one 38 um square, the follower-gate resistor is 90 um long on a high-impedance node, and the conveyor's PMOS use odd finger counts.
     - The capacitor is two 30 um squares, the gate resistor is 60 um with its capacitance on the bias side, and the matched PMOS use even finger counts (M16, which only sets a DC level, has three).
     - the drawn core.

Review of the change
--------------------

The new common-mode law and the new conveyor were reviewed separately, from the specification and the changed plan only, with the task of breaking them with concrete cases. The failing cases are that review's own schematic runs; the figures in the fix column name the run that made them. The findings, the fixes and the covering runs:

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - fast_hot at 1.08 V: saturation margins of the pair -47 mV and of the loads -40 and -32 mV, gain 10.99 dB.
     - Loads at half density and vcm at 0.46 of vdd less vsrc give 11.42 dB. The margins remain out of reach (see C1).
     - pair_saturation, load_saturation, cmfb_load_saturation and gain rows (``build/sim-a``).
   * - D2
     - moderate
     - the conveyors draw 0.78 to 1.12 mA DC from each output, so the loads carry more than the pair, and the mirrors are of unequal length.
     - The CMFB-controlled share was raised so that the loop keeps range with this DC, and the local references are at the units' lengths.
     - cmfb rows at every corner and in mismatch.
   * - D3
     - serious
     - switching cancel_en steps z from 0.669 to 1.2 V, and the output common mode moves -360 and +279 mV for about 25 ns.
     - cancel_en hands R2's current from the z copy M3 to a matched sink M12 through complementary source switches, M6 and M18, driven by two small inverters in the cell so that, for a cancel_en edge of about 0.1 ns, the hand-over is make-before-break on both edges, and M12 copies M3's current within 1 %, so z keeps its level. A slower edge, such as a minimum-size kit buffer gives cancel_en, lets M18 go on the rising edge before M6 has pulled zs down, so z and the output common mode move further until the CMFB restores them. A first fix, a PMOS that tied zs to z, left 96 to 139 mV on the extracted core, because M12 drew 14 % more than the z copy and the hand-over left z without current for about 0.1 ns (design notes, Common-mode move at a cancel_en edge, second look).
     - cancel_toggle_cm_step row at every corner, startup bench's 0.1 ns edge (31 to 39 mV on the extracted core).
   * - D4
     - moderate
     - the CMFB amplifier's tail is in triode at the slow corners, with 4 to 11 mV of error and 25 to 29 dB of loop gain.
     - As C10.
     - cmfb_cm_error and cmfb_loop_gain rows.
   * - D5
     - moderate
     - offset 3.6 to 3.7 mV, of which the conveyors add about 2.7 mV.
     - Local references at two units with equal lengths. 3.93 mV sigma over 30 samples at typ against 4 mV.
     - offset_sigma row.
   * - D6
     - wrong
     - the load unit's rppd was said to drop nothing at DC.
     - No change. The bias block draws ibl from the far end of R3, which drops 0.23 V.
     - operating point at typ (design notes, Load reference drop).
   * - D7
     - minor
     - the core draws 7.69 mW.
     - No change needed. The stage draws 7.25 mW at typ against 8.5 mW.
     - power row.

That review found no fault in the CMFB phase margin (65 to 82 degrees) or the start-up (slowest 159 ns). R11 is covered by the eye at fast_hot, which is now a locked corner: eye ratio 0.989 (``build/sim-a``).

Review of the test sequence
---------------------------

Three more cases were found by working register sequences and threshold slips through the plan's controller and gain check, with nothing simulated. Each held for the plan. The controller testbench (tb/norvic_ctrl_tb.sv, ``logic`` bench) runs each sequence around the real-number model, on a part with 12 dB of gain and one with 7 dB.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - serious
     - at 1.08 V a part with 5 dB of gain starts a check on channel 01, and a frame for channel 10 with start set ends about 10 cycles after tst_hold has opened the top plates. The plan ignored only the start bit, so mux_sel moved to 10, the signal plate stepped from outp (near 0.6 V) to the input (near 0.82 V), and the check passed whatever the gain.
     - A frame that ends during a check changes nothing, so the channel and cancel_en stay steady until the decision.
     - logic_bench row, channel-switch case on both parts, and the planted fault tests/faults/ctrl_frame_writes_during_check.patch, which the case catches.
   * - T2
     - serious
     - a reference step built at half its value (28.2 mV, a slip between per-side and differential values) sets the threshold near 3 dB. Channel 01 still passes and channel 10 still fails, so a bench that checks only those two reports no error while a 5 dB part passes in production.
     - As C4: the gaincheck bench also checks the stage with its gain lowered to about 10 dB (must pass) and 8 dB (must fail) by a bench resistor, at every corner.
     - gain_check row, and the planted fault tests/faults/ladder_half_step.patch, which the 8 dB check catches.
   * - T3
     - serious
     - the status was captured when sen fell. After a passing check at 1.2 V, the frame that starts a failing check at 1.08 V captures the old done and pass, and the single frame shifted after the check returns them, so a failing part is accepted.
     - The shift register reloads the status on every edge while sen is low, so a frame reads the status as it stood at the last rising clk edge before sen rose, and a start clears done and pass.
     - logic_bench row, two successive checks with opposite results (pass then fail, fail then pass), each read by one frame.

Review of the trim and macro plan
---------------------------------

The plan's sections on the ratio trim and the hard macro were reviewed before any of it was built. The findings that the compact core and the trimmed conveyor touch are below. P2, P3, P4, P9 and P10 concern the capacitance reading, the controller's trim input and the macro, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - serious
     - a segment of the z copy steered into a dummy takes its DC out of R2, so z moves by about 42 mV a code step and 0.36 V at a cancel_en edge, and the output common mode by 25 to 35 mV a step.
     - No copy current is steered. The code trims R2 itself, and cancel_en hands R2's current to a matched sink, so only z's DC moves with the code, while the stage is idle.
     - ratio_code_cm_settled row (codestep bench, four code changes, every corner) and cancel_toggle_cm_step row.
   * - P5
     - moderate
     - one 2.5 um finger of the z copy is 0.125 of it, over the plan's step of 0.12, and code 7 may lift ss_bcs only to 1.18 to 1.22 GHz. Bracketed pin names cannot pass XSPICE bridges.
     - Binary-weighted rppd segments of R2, each bypassed by a PMOS at vdd's end of the chain, and scalar pins ratio_code2, ratio_code1 and ratio_code0. Three parallel branches, as planned, would make R2's conductance affine in the code, so the steps could not be equal. The segments reach steps of 0.05 to 0.13 of code 4 and a code 7 of 1.19 to 1.22, short of the plan's equal steps of at most 0.12 and span to 1.35 (ratio_code_steps in signoff/pending).
     - vcii bench, transimpedance at every code at typ, slow_hot and slow_cold (design notes, Ratio trim of R2).
   * - P6
     - serious
     - the drawn core's yr sits 83 to 99 mV above y, so moving a quarter of the copy from y to yr lowered z by 67 mV and kicked the output common mode by 66.7 mV.
     - Superseded by P7. No gate is steered.
     - none needed.
   * - P7
     - serious
     - a switch between y and the copy's gates measures kilohms at slow_hot, where y sits at 0.636 V, and cuts the y-to-z corner from 2.1 to about 1.1 GHz and the bandwidth to about 1.07 GHz.
     - No switch in the copy's gate path. The trim's switches sit in R2's chain at its vdd end, with the whole supply as drive. Their junctions still cost 5.8 % of the y-to-z corner at code 4 at typ and 6.1 % at slow_hot, against the plan's 5 %.
     - vcii bench, y-to-z corner at codes 4 and 7 (3.02 and 2.76 GHz at typ, 2.48 and 2.32 GHz at slow_hot, schematic), and the bandwidth rows on the extracted core.
   * - P8
     - serious
     - a mux drawn in one piece puts a route of 130 to 170 um on each output, 9 to 20 fF, which takes slow_hot back to 1.25 to 1.28 GHz.
     - The channel-01 switch and its dummy form their own leaf, norvic_tap, drawn at the core's output ports, so the route to the comparator hangs on chan.
     - the extracted core's wiring by net (the tap adds 1.5 fF to outp) and the gain_check row.
   * - P11
     - moderate
     - a full copy at today's R2 comes to 8.38 to 8.46 mW, over the 8.33 mW budget.
     - The trim adds no DC current. The cancel_en hand-over adds 75 uA a cell in the yr reference, 0.18 mW in all.
     - power row at typ.

The same review found the tail reference's pair replicas in the gain stage (M10 and M11) 103 mV into triode at fast_hot, with the tail ratio still near 49. The replicas cannot be kept saturated there, because vbn sits only 95 mV above the tail while a replica's Vdsat is about 0.24 V. The reference unit M8 stays saturated with 88 mV of margin, and the tail ratio holds between 48.71 and 49.22 over the five corners (cmfb bench's operating point on the schematic, design notes, Tail reference replicas in triode at fast_hot).

