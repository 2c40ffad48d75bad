Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported only faults they could show. A second reading of the plan added S1 and S2. The table keeps each failing case, its severity, the fix, and the test or run that covers it. A cover that is not built yet is marked so.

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
     - Bench times from the CI log in the README. make ramp.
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
     - NMOS 2u/0.45u sized at ss, 85 C, 3.0 V (2.3 kOhm at 1.3 V). Budgets of 2 ns for the full-scale taps and 6 ns for any tap.
     - tgate bench prints ron_kohm at 0.3, 0.8 and 1.3 V, bounded at 3 kOhm by the project row switch_ron, at -20, 27 and 85 C. Walk at slow_cold includes 127 to 128.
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
     - The model takes a measured delay and a time constant fitted to a transistor step.
     - Row model_agreement. Not built yet.
   * - S1
     - moderate
     - Shunts with the unit's 1 % sigma give a 3-sigma endpoint-fit error of about 0.9 LSB at code 128, three times the random INL budget.
     - Shunts get their own budget of 0.3 % sigma. Each is 3.3u x 12.45u (0.27 % sigma from an .op of 300 instances with the PDK mismatch library, a scratch run that is not kept in the project), eleven times the unit's area.
     - Rows dnl and inl. Not built yet (they need the model).
   * - S2
     - moderate
     - Signed error figures let a bias that reached 40 % of its current (-60) and a model that is 30 % fast pass a lone maximum of 10.
     - Both errors are absolute percentages. The final bias current is taken from a separate .op at full vdda.
     - startup bench prints bias_error_pct as a magnitude. The agreement figure is not built yet and must follow the same rule.
