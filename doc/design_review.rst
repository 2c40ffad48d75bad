Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported only faults they could show. A second reading of the plan added S1 and S2, and a second review of the revised plan added R11 to R19. A third round read the built project and the plan for the work beyond the specification (the core rail, the second channel and power-down) and added R20 to R33. A fourth round ran short transients of the regulator as built and added R34 to R38. The table keeps each failing case, its severity, the fix, and the test or run that covers it. A cover that is not built yet is marked so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Code 0 with the output NMOS at gm/Id of 5 puts it in triode up to about code 65 at fast_hot, which bows the lower codes by 0.5 to 0.8 LSB.
     - Output NMOS at gm/Id of about 13 (500u/0.9u). Headroom of every buffer device is judged at every corner.
     - loop bench prints sat_margin_mv at 0.3, 0.8 and 1.3 V at every corner, bounded at 50 mV by the project row buffer_headroom. Row function runs the walk at fast_hot.
   * - R2
     - serious
     - A full-scale step at the least-current case (ff or ss at -20 C, wcs passives) slewed at 33 to 37 V/us with the first tail of 60 uA and missed 80 ns.
     - Tail 90 uA, second stage 360 uA, Cc 1 pF, phase margin target 65 deg.
     - Rows settle_rise and settle_fall at every corner, slow_cold included. Step and loop at ff, -20 C, 3.0 V with wcs passives, recorded in the README.
   * - R3
     - serious
     - A 48-code walk of the whole DAC would take 18 to 54 minutes a corner.
     - The walk has 22 codes. A full 256-code ramp is a make target.
     - Bench times from the CI log in the README. make ramp, recorded in the README (peak DNL 0.0004 LSB and INL 0.0064 LSB at typical with no mismatch, 3 h 14 min).
   * - R4
     - serious
     - A DAC whose level shifters never flip reads 0 ns of settling. A start-up that never turns off hides in both the final and the measured bias current.
     - Settling gives no figure unless the output moved 250 LSB and ended within 8 LSB of the ideal tap. The startup bench prints the bias and start-up currents.
     - Measurement tests with a flat and a half-height step. Project rows bias_current and startup_off bound them.
   * - R5
     - moderate
     - A buffer on the old 3 LSB random budget fails the 4 LSB mid-code row for about 8 % of seed sets.
     - Random offset budget of 2.2 LSB at 3 sigma. Pair devices of 72 um2, mirror devices of 258 um2, L of 1.5 um or more.
     - Row midcode_error at every corner. make mid200 at typical gave a sigma of 0.33 LSB and a 3-sigma span of -1.08 to +0.91 LSB (signoff sim, 200 samples).
   * - R6
     - moderate
     - At fast_hot the output NMOS reaches zero current while the first stage slews.
     - Second-stage current at least 1.2 I1 (1 + CL/Cc).
     - step bench prints output_stage_min_ua at every corner, bounded at 10 uA by the project row output_stage_current.
   * - R7
     - moderate
     - At a 1.3 V tap with vdda 3.0 V the NMOS switch has about 0.6 V of overdrive, so a switch sized on 1.7 V is two to three times its 3 kOhm budget.
     - The switch is drawn as NMOS 3u/0.6u and PMOS 1u/0.5u, the shortest lengths rated for 3.3 V, sized at ss, 85 C with the enable at the lowest core rail (a first cut of 2u/0.45u gave 2.3 kOhm at vdda 3.0 V and had no rating). Budgets of 2 ns for the full-scale taps and 6 ns for any tap.
     - tgate bench prints ron_kohm at 0.3, 0.8 and 1.3 V with the enable 100 mV below vcore, bounded at 3 kOhm by the project row switch_ron, at -20, 27 and 85 C. Walk at slow_cold includes 127 to 128.
   * - R8
     - moderate
     - With vdda up and vddl at 0 V the latches wake at random, and two closed rows bridge the ladder.
     - Each level shifter wakes with its enable open (a capacitor lifts the latch to open).
     - supply_order bench, project rows power_up_open, power_up_reset and power_up_reference.
   * - R9
     - moderate
     - At vdda 3.6 V full-swing level-shifter devices see 3.6 V against the 3.3 V rating of |VGS|.
     - Each hv device's worst |VGS|, |VGD| and |VDS| is printed. A protected output stage is not built, so the figures stand as unmet.
     - level_shifter bench, project rows shifter_vgs, shifter_vgd and shifter_vds, unmet and pending. The walk does not print them yet.
   * - R10
     - moderate
     - A model with no delay and tau = 1/(2 pi GBW) misses the logic and level-shifter delay and overstates the tail.
     - The model takes its delay from a bench of the logic and one loaded level shifter, and its slew rates, v_lin and tau from a step of the buffer alone behind the tap source impedance, tau fitted to the tail. No parameter comes from the whole-DAC step.
     - Row model_agreement (agreement bench at typical).
   * - S1
     - moderate
     - Shunts with the unit's 1 % sigma give a 3-sigma endpoint-fit error of about 0.9 LSB at code 128, three times the random INL budget.
     - Shunts get their own budget of 0.3 % sigma. Each is 3.3u x 12.45u (0.27 % sigma from an .op of 300 instances with the PDK mismatch library, a scratch run that is not kept in the project), eleven times the unit's area.
     - Rows dnl and inl, through the model with the matrix mismatch, at every corner with 10 samples.
   * - S2
     - moderate
     - Signed error figures let a bias that reached 40 % of its current (-60) and a model that is 30 % fast pass a lone maximum of 10.
     - Both errors are absolute percentages. The final bias current is taken from a separate .op at full vdda.
     - startup bench prints bias_error_pct as a magnitude. The agreement bench takes the rise and fall errors each as an absolute percentage of the transistor figure and prints the larger.
   * - R11
     - serious
     - The model-moving fault doubles one shunt in the matrix generator, but a layout drawn with its own sizes would keep the extracted tap voltages unchanged, so the fault could never be caught.
     - The layout script imports the unit and shunt sizes from the matrix generator, so a slip there reaches the GDS, the extracted netlist and the model while LVS still matches.
     - The [[fault]] double_shunt patches the generator, remakes the netlist and the GDS, and must fail spec:dnl through the model at every corner.
   * - R12
     - serious
     - The planned centre-out order gives a peak partial sum of segment offsets of 32 pitches at node 8, as large as the plain order.
     - A searched order places segments 0 to 15 at positions 4, 7, 8, 9, 6, 10, 5, 12, 3, 13, 2, 14, 1, 15, 0 and 11, counted upwards, which keeps every partial sum within 4 pitches. Across the strings the drawn order must reach at most a quarter of the plain order, and along them the bow is bounded at 0.05 LSB.
     - gradient command bench in the matrix configuration, with the project rows gradient_across and gradient_along.
   * - R13
     - serious
     - Shunts laid beside each string force a string pitch of about 3.7 um, and a unit column cannot pass 16 taps on one metal.
     - Shunts in a column of their own at their own pitch, in the strings' order. Taps of the strings in the lower eight positions leave on Metal2 and those of the upper eight on Metal3.
     - ovars_matrix.area_um2 printed by signoff and recorded in the README.
   * - R14
     - moderate
     - The walk at slow_cold was the critical path of CI at 25 minutes, and the drawn matrix adds its build, extraction and configuration.
     - ngspice pinned every time step at the 0.1 ns print step, because the benches gave no largest step. The walk now allows 2 ns and the step 0.2 ns. The two configurations run side by side, the model bench is static apart from a short buffer step (about 6 s a run), and the flow runs beside the benches. The walk still takes about 12 min at fast_hot under signoff sim, over its 10-minute budget (pending), and the clean-clone CI run at 5615401 took 46 min 52 s, over the 30-minute aim.
     - Bench times printed at the end of make test, command benches included, recorded in the README.
   * - R15
     - moderate
     - Matrix rows with samples and no corners would run at typical only.
     - The locked rows name all three corners.
     - matrix_dnl and matrix_inl at three corners with 10 samples. signoff run refuses both rows, because the matrix bench has no supply and the locked rows give no reason for that, so they stand in the pending list. signoff sim of the same bench judges them at every corner in make test.
   * - R16
     - moderate
     - At fast_hot a closed switch sits at its 3.3 V rating, so any node below vrefn or any enable above vdda exceeds it.
     - The worst transient switch |VGS| at fast_hot and the rise of any enable above vdda are printed as project rows.
     - switches bench, project rows switch_vgs and enable_above_vdda.
   * - R17
     - moderate
     - Switches resized to the rated lengths load the buses and enable lines more than the level shifter was sized for.
     - Switch NMOS 3u/0.6u and PMOS 1u/0.5u. A bus carries 42 fF of switches and an enable line 156 fF of NMOS gates at typical, each plus its wire estimate (an .ac run of the bare switches). The level shifter's drivers and delay resistor are resized for the heavier line.
     - switch_ron, shifter_close, shifter_open and both break_before_make rows at every corner and at vdda 3.0, 3.3 and 3.6 V, and the same benches at every crossing (make crossings).
   * - R18
     - moderate
     - A reset released near a clock edge can leave row 0 closed while another row closes.
     - rst_n still asserts at once but is released through two flip-flops on clk, so the register leaves reset on a clock edge of its own.
     - The logic bench releases rst_n at 13 offsets around a clock edge, from 20 ns before to 49 ns after, on the RTL and on the gate netlist in Icarus. It fails on any X or Z, on a second row or column line, or on a code other than 0 before the third edge. Icarus ignores the cells' timing checks, so the gate run shows the order of events, not a recovery violation. The flow bench prints recovery and removal slack at the slow and fast corners, bounded at 0 by the project rows logic_recovery and logic_removal.
   * - R19
     - minor
     - signoff labels a bench schematic while any of its cells has no layout, so the DAC benches with the extracted matrix cannot carry the right label.
     - The datasheet script labels each bench from the configuration's layout keys: a deck that instantiates a drawn cell is "schematic with extracted matrix".
     - tests/test_datasheet.py, and the source column of the datasheet.
   * - R20
     - moderate
     - 14 of the level shifter's 15 hv devices were drawn at 0.45 um (NMOS) or 0.4 um (PMOS), below the rated lengths, so the shifter was unrated at every supply. The shifter bench's voltage lists left out the four edge-lead devices.
     - Every hv device of the shifter is redrawn at L of at least 0.6 um (NMOS) or 0.5 um (PMOS) on the core rail. The device-voltage figure reads the expanded netlist of the run, so no device is left out.
     - switches bench, rows device_vgs, device_vgd and device_vds over every hv device of ovars_dac at fast_hot; level_shifter bench rows shifter_vgs, shifter_vgd and shifter_vds, whose lists now hold all 15 devices.
   * - R21
     - moderate
     - With vrefp and vrefn up and vdda at 0 V the switch PMOS of rows 6 to 15 conduct and bridge the ladder through the buses, about 1 mA from Vref+.
     - The references follow vdda up and precede it down (datasheet and README). The references-first order is run once outside CI.
     - supply_refs_first bench (make refs-first), recorded in the verification note; supply_order runs vrefp after vdda and vddl (rows power_up_late_rows, power_up_late_columns, power_up_late_reset, power_up_late_reference).
   * - R22
     - moderate
     - The switches bench read the enable overshoot and switch |VGS| at a 0.1 ns step, so its figures were lower bounds.
     - The switches bench holds the step to 10 ps for 6 ns after each code edge, and its measurement refuses a run whose windows took a larger step.
     - switches bench (rows switch_vgs, enable_above_vdda and the device rows), tests/test_switches_meas.py.
   * - R23
     - serious
     - A rail biased from the buffer's vbp loses its amplifier when power-down pulls vbp up, and drifts to 3.6 V or collapses.
     - ovars_regulator has its own bias from vdda with its own start-up.
     - regulator bench (rows regulator_current and the vcore rows). The power-down hold is not built yet.
   * - R24
     - serious
     - Power-down would put 3.6 V across the buffer's output load, the bias mirror and the start-up pull-up.
     - The whole of ovars_core runs from vcore (2.9 to 3.05 V).
     - device rows through a full-scale step at fast_hot. The run through power-down is not built yet.
   * - R25
     - serious
     - A power-down budget of 2 uA cannot be met with the rail's recovery current and a running clock.
     - Budget of 30 uA typical and 50 uA at fast_hot with the clock running.
     - not built yet (power-down).
   * - R26
     - moderate
     - At a steady vdda the bias start-up capacitor does nothing, so a restart after power-down takes 1.2 to 1.8 us.
     - Power-down arms the start-up.
     - not built yet (wake-up bench).
   * - R27
     - moderate
     - Registers A and B add about 800 MOS to every whole-DAC transient.
     - The CI budget counts the growth.
     - not built yet (second channel); CI wall time and the sum of all runs are printed by .ci/run.
   * - R28
     - moderate
     - The pending reasons for matrix_dnl and matrix_inl said that the locked rows give no reason for a deck without a supply.
     - The lock now gives it, and the project copied the lock again.
     - signoff run of signoff/ovars_matrix.toml, which now judges both rows and ends with SIGNOFF PASS.
   * - R29
     - serious
     - Cutting the core current leaves a PMOS pass device unable to pull vcore down, so vcore rises above 3.3 V.
     - An hv NMOS sink on vcore above about 3.05 V, an error amplifier with at least 30 dB of DC gain, the core current ramped at power-down.
     - regulator bench (rows sink_dc, regulator_gain and regulator_vcore_high), regulator_steps bench (rows regulator_entry and sink_push). The run through power-down is not built yet.
   * - R30
     - serious
     - vdda up with the references at 0 V puts vcore at 0 V and the whole vdda across the pass device.
     - vcore has a floor of about 0.6 V while vrefp is low, and the amplifier's input range reaches 0 V.
     - regulator bench (vcore_floor_v, row regulator_floor_ratings); supply_order holds vdda up with the references at 0 V and judges every regulator device (row regulator_device_ratings).
   * - R31
     - moderate
     - The bias now starts only when vrefp rises, so the locked start-up row depends on the reference order.
     - The startup bench ramps vdda with the references and prints the peak of vcore.
     - startup bench (row bias_startup, vcore_peak_v).
   * - R32
     - moderate
     - A pass device sized at slow_cold drops 77 mV at ss, 85 C, and the switch reaches about 2.94 kOhm on a drooping rail.
     - Pass device sized at ss, 85 C for 0.6 mA, switch on-resistance judged with the enable 100 mV below vcore.
     - regulator bench (row regulator_dropout), tgate bench (row switch_ron).
   * - R33
     - moderate
     - The latch node dipped 0.26 to 0.28 V below vss, which on a 3.05 V rail still overstresses the drivers.
     - The redrawn shifter holds every internal node within 0.2 V of its rails.
     - level_shifter bench (rows shifter_node_low and shifter_node_high).
   * - R34
     - serious
     - At power-down exit the core current returns from 10 uA to 0.55 mA in 0.5 us, faster than the error amplifier moves the lag node, and vcore fell to 2.64 V at typical.
     - A wake input (wake, high while the core is powered) whose rising edge pulls about 8 uA from the lag node for about 1 us, with no standing current. The slew boost acts on about 60 mV of droop instead of 170 mV. The power-down circuit must start the core current at least 0.3 us after the wake edge. wake is tied to vcore in ovars_core until power-down is built.
     - regulator_steps bench at every corner and at vdda 3.0, 3.3 and 3.6 V (rows regulator_exit, regulator_exit_dropout, regulator_entry, regulator_wake_alone).
   * - R35
     - serious
     - With the pass device off the sink loop had no compensation and rang at 0.5 V peak to peak with 0.49 mA pushed into vcore.
     - The sink gate is held one replica VGS above vss, and the sink loop is compensated through a cascode (0.49 pF from vcore into the cascode source), so the gate carries only its own capacitance. The threshold stays about 50 mV above the main loop.
     - regulator_steps bench (rows sink_phase_margin and sink_push, sink_ringing_mv printed), regulator bench (row sink_dc at 0.5 mA).
   * - R36
     - moderate
     - The loop was judged at vdda 3.3 V only, and at 3.6 V and full load it had 42 to 45 deg.
     - The gate driver's source current is 7 units instead of 12. The loop is taken at vdda 3.1, 3.3 and 3.6 V with loads of 0, 10 uA, 0.1, 0.3 and 0.66 mA, and the row takes the worst.
     - regulator bench (row regulator_phase_margin) at every corner and in make crossings.
   * - R37
     - moderate
     - The comments gave xlag_r as 225 kOhm and the notes gave the decoupling as 6,600 um2, and the regulator's capacitor area was not printed.
     - The comments and notes give the drawn values. The area of the regulator's devices is printed from its netlist, and a study of smaller decoupling capacitors is recorded in the verification note.
     - regulator_vdda_first bench log (ovarsmeas.area), README.
   * - R38
     - minor
     - With vdda ramped to 3.6 V before the references, xboost's drain reached 3.30 V, and vcore overshot to 3.19 V when the references rose.
     - xboost is cascoded. A 15 fF capacitor from vcore lifts the sink gate, so the sink catches the overshoot.
     - regulator_vdda_first bench at every corner and in make crossings (row regulator_vdda_first, vcore_first_peak_v printed).
