# Design failures

Each note gives what failed, why, and what changed. Figures are from scratch runs at the corner named, unless a bench is named.

## Buffer

- **Input pair out of saturation at 0.3 V (fast_hot).** A small NMOS mirror (12u/3u, then 18u/2u) had a high VGS, which lifted the first-stage output, and the pair margin fell to -188 mV with -85 mV of offset. The mirror was made wide and long (86u/3u), so its VGS sits near that of the output NMOS.
- **Systematic offset of 0.9 to 1.6 mV.** The mirror VGS was well above the output NMOS VGS (40u/2u against 160u/0.45u). Bringing the two VGS together (86u/3u against 500u/0.9u) gave 0.3 to 0.7 mV.
- **DC gain of 66 dB at 0.3 V.** The output NMOS at L = 0.45u had 110 to 160 uS of output conductance. It is now 500u/0.9u.
- **Phase margin of 53 to 58 deg at fast_hot.** The long mirror lowered the mirror pole. The nulling resistor was raised to about 4.2 kOhm, which moves the zero into the left half plane near the crossover.
- **Buffer current 451 uA at typical against the 450 uA budget.** Channel-length modulation in the 36-unit load (2.5 V across it against about 1 V in the reference diode) adds 1.4 uA. Not changed, because 35 units would break the second-stage current rule of design review R6 at fast_hot. The power row judges the total.
- **Least-current falling slew 48 V/us against 50 V/us.** The 0.5 to 1.1 V average at ff, -20 C, 3.0 V with wcs passives is short by 4 %, while the rising slew (50.8 V/us) and both peak slopes pass. The full-scale step at that case still settles well inside 80 ns (see the README).
- **Output stall on the full-scale steps.** At typical the output pauses for about 5 ns at 1.24 V on the rise and shows a shoulder near 0.85 V on the fall, while vtap has already arrived (step bench with the buffer nodes saved, signoff sim at typical). The cause is the NMOS mirror. Its two 86u/3u gates put about 1.7 pF on the diode node, which the slewing pair drives far from its resting point (up 0.09 V on the rise, when the diode takes the whole tail, and down 0.13 V on the fall, when it takes none). The node then returns with the diode's own time constant of several nanoseconds, and until it does the mirror current holds the driver gate away from its final value. The pair wells on the tail node are not the cause in simulation, because the kit's sg13_hv_pmos subcircuit holds no well-to-substrate diode and the tail follows the output smoothly. On silicon that well capacitance does load the tail, and no bench sees it. Not changed, because the stretch settling still holds at slow_cold (see the README). A shorter mirror would cut the capacitance at the cost of the offset and VGS matching that set its size.

## Bias

- **Start-up held off through the ramp (ss, -20 C).** The first pull-up (0.5u/100u) drew channel charge from the kick node, and vbn coupled to 0.7 V turned the full-size sense device on, so the core started only after the ramp. The sense device was cut to 1/8 of the mirror, the pull-up narrowed to 0.2u/100u, and a 7u x 7u cap_cmim from vdda to kick was added.
- **A bench source started the core by itself.** Fixed 1.5 V drains forward-biased the measuring device's drain junction while vdda was below 1.5 V. The measuring sink now ramps with vdda.
- **.op cannot show the start-up.** With the injector removed, .op still finds 10 uA, while the ramp leaves the core off (bias_error_pct 99.9998). Only the ramp judges the start-up, and the startup bench is the one that does.
- **Empty figures from the first startup bench.** Vectors of the .op plot are not current after tran, and passing them through string variables lost precision. The bench now reads them with setplot.

## Whole DAC

- **Walk too slow at reltol = 1e-4.** The 22-code walk took 12 min 50 s at typical with stand-ins for the level shifters and the buffer, against 2 min 47 s at the default reltol (1e-3) with method=gear, and both gave the same codes to 0.0001 LSB. A step at both tolerances gave settling times within 0.04 ns. The configuration now uses method=gear with the default tolerance. The sparse solver KLU was slower on this circuit.
- **Benches several times slower on the extracted matrix.** Magic writes each rppd body as a node of its own, joined to the rest only by capacitance, and signoff holds each such node with 1e15 ohm to ground. With 342 of them the switches bench at fast_hot ran for over 24 min without finishing, against 3 min on the schematic matrix. A copy of its first 200 ns with the body nodes tied to vss took 165 s, and with the extracted netlist unchanged and `rshunt=1e12` it took 203 s, while the unchanged copy had not finished after 12 min. The configuration now sets rshunt=1e12, which draws at most 3.6 pA from any node.

## Level shifter

- **Symmetric latch woke half-way with vddl at 0 V** (sel at 1.6 V, typical). Both pull-downs are off, so nothing chooses the state. A cap_cmim from lat_b to vdda and a long keeper on lat gated by lat_b were added.
- **Keeper alone still woke wrong.** The keeper cannot act until lat_b passes the NMOS threshold, and the gate capacitance of the strong open-edge drivers pulled lat up with vdda first. The explicit capacitor from lat_b to vdda fixed it.
- **Latch stuck mid-way with 465 uA static current.** A 0.5u/1u keeper was stronger than the 0.3u/1.5u pull-up it must let through. The keeper is now 0.3u/3u and the pull-downs are far stronger than the cross-coupled PMOS.
- **Skew against wake-up.** With sel and sel_b driven from separate latch nodes, the open-edge drivers loaded the node that must stay low at wake-up. Both outputs are now taken from lat.
- **Close delay spread 1.65 times over the corners** (1.9 to 3.15 ns, gap 1.08 ns) when set by a weak PMOS. An rppd resistor in series with the lat pull-up now sets it (1.93 to 2.84 ns, first-edge gap at least 1.19 ns).
- **Crossing woke with sel at 3.6 V** after the lat pull-down and the sel_b PMOS were widened, from the extra PMOS gate coupling on lat. Fixed as for the keeper case.
- **Device voltages over the rating.** Full-swing 3.6 V gates gave |VGS| up to 3.86 V at fast_hot against 3.3 V, and lat dipped 0.26 V below vss on the close edge through the pull-down's gate-drain capacitance. 14 of the 15 hv devices were also drawn below the rated lengths. Fixed by the core rail: the shifter now runs from vcore (2.9 to 3.05 V), and every hv device is redrawn at L of 0.6 um (NMOS) or 0.5 um (PMOS) or longer. The longer devices and the lower rail slowed both edges, so the drivers were widened and XRDLY shortened to 60 um.
- **Latch dip on the redrawn shifter.** At the rated lengths lat still fell 0.25 V below vss, from two causes: the falling edge of lat_b and the pull-down's own channel charge on the close edge, and the falling input kicking lat_b on the open edge. Each pull-down gate now comes from an lv inverter of its own with a strong PMOS and a weak, long NMOS, so a pull-down turns on fast and lets go only after the other side of the latch has switched. The worst dip is 88 mV and the worst rise above the rail 129 mV (level_shifter bench on a bench rail, every corner and vdda 3.0 to 3.6 V).
- **Close edge and gap after the switch resize.** The rated switches put 120 to 155 fF of NMOS gates on sel (tap at 1.3 V to 0.3 V) and about 45 fF on sel_b. The old shifter then closed in 2.80 ns at ss, 85 C with low supplies, and its first gap fell to 1.15 ns at ss with bcs passives. A lighter lat node later sped up the close edge and cut the gap to 0.91 ns. XRDLY was lengthened from 80 um to 104 um, and XSEL_P (5u), XDRV_N (1u) and XDRV_P (3u) were widened so that sel closes 0.2 to 0.3 ns after sel_b. The worst close is now 2.74 ns and the worst first gap 1.37 ns over the corners and crossings (signoff sim and make crossings).
- **Enables pushed past the rails.** A driver that is turning off still holds its line at the rail while its gate moves, so the gate edge couples into the line through overlap and channel charge. At fast_hot with vdda 3.6 V sel rose 16.9 mV above vdda on the open edge, and sel_b fell 41 mV below vss. Wider devices did not help. Four small hv NMOS gated from the 1.2 V input, which leads lat by one stage, now move each line a few mV off its rail before the kick arrives, and XSELB_P was narrowed from 5u to 2.5u. The level_shifter bench now reads at most 1.1 mV above vdda and 2.1 mV below vss.
- **Kicks missed by the bench.** At the default 50 ps step the bench read 4.9 mV of overshoot where a 5 ps step read 14.4 mV. The bench now holds the step to 10 ps.
- **Enables still above vdda in the whole DAC.** In the switches bench at fast_hot an enable still rises 25.6 mV above vdda (col 15 just after the 255 edge). The buses and vtap charge towards the new tap through the closed switches, and their gate-channel capacitance pushes the enable up against its pull-up. No driver with a finite output resistance holds this at 0 mV, and the row stays unmet.
- **Enables above their rail on the core rail.** With the shifter redrawn on vcore, the switches bench at fast_hot with the 10 ps step after each code edge reads an enable 17.4 mV above vcore (signoff sim in the integration tree). Three attempts are recorded in the notes above: wider drivers (no gain), the edge-lead devices (the shifter bench fell from 16.9 mV to 1.1 mV, the whole DAC still 25.6 mV at a 0.1 ns step), and the redrawn shifter with stronger pull-ups on the lower rail (17.4 mV at a 10 ps step). The kick comes from the buses and vtap charging through the closed switches, whose gate-channel capacitance lifts the line against a pull-up of finite resistance, so a bound of 0 mV cannot be met by any driver. The hazard behind the row is gone: the enable now sits about 0.6 V below vdda, and the worst switch |VGS| is 2.81 V against 3.3 V (device rows). The row stays listed as unmet with its best figure.
- **Switch gates over the rating in the whole DAC.** In the same run a row-0 switch reaches 3.54 V. The opening row's channel charge pulls the floating buses down to 0.06 V during the break-before-make gap, while the PMOS gates of that row already sit at vdda, and at fast_hot any node below 0.3 V puts an off PMOS over 3.3 V. The core rail fixed it. With every enable at vcore, the worst switch |VGS| is 2.81 V at fast_hot (switches bench with the 10 ps step, signoff sim in the integration tree).

## Regulator

- **Rail up 2 us late.** The first regulator compensated its loop with a lag network at the amplifier output (75 kOhm and a 19 pF MOS capacitor), which holds the DC gain while the pass device's gm moves 20 times from no load to full load. The amplifier slewed that capacitor with about 1 uA, so with vdda and vrefp ramped together in 1 us vcore was only 1.05 V at 3 us and the bias start-up row could not be measured at typical (startup bench). A slew boost now pulls the lag node down with tens of uA while the feedback tap sits 75 mV or more below vrefp, and it is off in regulation. vcore enters its range 0.6 to 1 us after the ramp, with a peak of 2.97 V.
- **Ladder bridged during the ramp.** With the boost in place, vcore still sat on its 0.6 V floor until vdda was nearly up, while vrefp was already at 1.2 V. The switch PMOS gates and wells were then below the taps, and Vref+ gave 183 uA at typical (supply_order bench, limit 100 uA). A follower from vdda now holds vcore one VGS above a level that tracks vrefp, and it is off in regulation. The peak is 74 uA at fast_hot.
- **Droop at a code change.** A full-scale code change draws about 3 pC from the rail in a few ns. With 20 pF of decoupling the rail dipped 133 mV at typical (step bench, limit 100 mV). The MOS decoupling is now about 60 pF (thick oxide, 13,200 um2), and a 4 pF capacitor from vcore to the pass gate turns the pass device on within nanoseconds of a dip. The droop is 79 mV at typical and 82 mV at fast_hot.
- **Recovery after a code change.** 50 ns after the edge the rail is still 25.4 mV off at typical and 23.6 mV at fast_hot against 10 mV (5.35 mV at slow_cold). The core draws about 22 uA less at code 255 than at code 0, and about 50 uA more for 50 ns after a falling step, while the error amplifier runs on about 1 uA inside the regulator's 20 uA budget. Three attempts are recorded (step bench at typical): the first regulator (51.3 mV), the boost with 60 pF, the pass-gate capacitor and the lag resistor tripled (25.4 mV, kept), and the same with a stronger amplifier and a lighter gate follower (14.6 mV, but vcore rang with a 200 ns period, and its own current would pass 20 uA at fast_hot). The wake input, the faster boost and the new sink left the recovery at 25.5 mV at typical (step bench, signoff sim on 2026-12-25), because none of them acts on a 20 to 50 uA change of load. The row stays unmet.
- **Large load steps.** A bench load stepping from 0.5 to 0.1 mA in 1 ns lifts vcore to 3.49 V at typical with vdda 3.6 V, above the 3.3 V rating, because the sink and the amplifier react in hundreds of ns. The DAC never steps its core current like this in operation. A power-down mode must ramp the core current, as the plan says.
- **Rail lost at power-down exit.** With the core current ramped from 10 uA to 0.55 mA in 0.5 us, vcore fell to 2.64 V at typical (regulator alone, core as a bench current load). For the first 100 to 150 ns only the decoupling holds the rail, and at 10 uA the loop crosses over near 0.8 MHz. Seven changes inside the loop reached 2.73 to 2.86 V at best: a boost that acts on 60 mV of droop (kept), a proportional pull on the amplifier output (overshoot to 3.2 V when it let go), larger boosts, 0 to 12 pF on the pass gate, half the lag capacitor, two and three times the lag resistor, and a ramp slowed to 2 us. Pulling the pass gate directly gave 2.65 to 2.71 V, because the follower releases it at the end of the pulse. The fix is a wake input whose rising edge pulls about 8 uA from the lag node for about 1 us, 0.3 us ahead of the core current. With no lead the exit reached 2.853 V at ss, 85 C with low supplies, and with 0.1 us 2.908 V. With the first sink a larger pull lifted vcore above 3.05 V when no current followed, so the wake input needed the faster sink below. The exit is now 2.95 V or higher at every corner (regulator_steps bench).
- **Sink too slow for a push into vcore.** A Miller capacitor on the sink gate gave 30 to 61 deg and let vcore reach 3.11 to 3.5 V with 0.5 mA pushed in within 1 us. A replica hold of the sink gate with a larger tail and a nulling resistor gave 3.09 to 3.13 V at 45 deg or more. A capacitor into the sink tail, a separate level detector, more decoupling (3.10 V with twice the capacitor) and a direct capacitor on the sink gate did not reach 3.05 V, because the peak is set by the amplifier's output current near the threshold. The fix is compensation through a cascode, with 0.49 pF from vcore into the cascode source, so the sink gate carries only its own capacitance. The push now peaks at 3.040 V and the margin is 82 deg or more.
- **Sink tail far below vss.** A wider sink tail, fed from vcore, barely conducts while vcore sits on its floor, and its drain leakage pulled the tail node to -3.7 to -4.6 V as vrefp rose after vdda, putting up to 6.1 V across the tail device (vdda-first bench). An NMOS from the tail node to vss now holds it within a VGS of vss.
- **Overshoot when the references follow vdda.** Without the old gate capacitor, the sink no longer caught the main loop's start-up overshoot, and vcore reached 3.13 V at ss, -20 C with vdda 3.6 V. A 15 fF capacitor from vcore to the sink gate lifts it while vcore rises at several V/us, and the peak is 3.02 V. A larger capacitor (54 fF) raised the push peak to 3.047 V.
- **Loop margin at 3.6 V.** The regulator bench took the loop at vdda 3.3 V only. At 3.6 V and 0.66 mA the margin was 42.2 to 45.1 deg. The gate driver's source current was cut from 12 to 7 units, which also paid for the sink's tail. The worst margin over vdda 3.1, 3.3 and 3.6 V and loads from 0 to 0.66 mA is now 50.9 deg (fast_hot), and the full-load crossover at 3.3 V fell from 2.97 to 2.24 MHz at typical.

## Benches

- **Noise analysis aborted with a convergence error.** The noise bench's input source had no AC value, and ngspice reports that as "Too many iterations without convergence" on this circuit. Vrefp now carries ac 1, which leaves the output noise unchanged.
- **Every enable counted as closed in supply_order.** A `>` inside a `let` line of the control section is taken as output redirection, so the comparison was never made. The bench uses `gt`, `lt` and `and`.
- **Walk over its 10-minute budget.** With every block in transistors the 22-code walk took 17 min 9 s at typical, 19 min 51 s at fast_hot and 26 min 27 s at slow_cold (signoff sim, one corner each, with other runs sharing the machine). Three attempts are recorded above: the default reltol (4.6 times faster than 1e-4), KLU (slower) and a 1 ns print step, which did not help. The fourth attempt found the cause. ngspice caps its time step at the print step when the tran line gives no largest step, so the walk ran at 0.1 ns steps throughout (23,790 time points at typical, 1091 s, most of it in device evaluation). With a largest step of 2 ns the walk took 325 s at slow_cold (3,311 points) and gave 0.0222 LSB there. At typical a 5 ns largest step gave the same power as the 0.1 ns run (1.709 mW against 1.710 mW), but fewer than two points in the 5 ns window that each code is judged on, so 2 ns was taken. The step now allows 0.2 ns, which gave settling times within 0.02 ns of the 0.1 ns run at typical in two thirds of the time; 0.5 ns and 1 ns moved the rise by 0.19 ns and 1.0 ns. With the extracted matrix and the resized level shifter the walk then took 12.4 min at fast_hot (signoff sim, three other runs on the machine). A fifth attempt split its codes over two benches that run side by side, each with its own endpoints: the 16 codes over every row and column line took 9.8 min at fast_hot, and the other six with 0 and 255 gave code 191 21.5 LSB low. The row-8 flip-flop of the transistor logic kept its 1 at the 191 edge, so rows 8 and 11 were both closed. The same deck with a 0.2 ns largest step cleared row 8 correctly, so the fault is the solver's 2 ns step at fast_hot, not the circuit. The split was dropped. The 22-code walk at 2 ns gave every code within 0.03 LSB at all three corners, and a flip-flop that the solver mishandles shows up as a code tens of LSB away, which fails the function rows rather than passing them. The walk stays over its budget at fast_hot and is listed as pending.
- **CI over its time.** The clean-clone run at 67ddf81 took 37 min 1 s with 206 minutes of deck runs. The 60 operating points of the mid bench needed gmin stepping each (about 1,035 iterations). Node sets on the latches, the rail and the bias did not avoid it, node sets on every node converged in 15 iterations but took 20 s to load, and itl1, noopiter and gminfactor did not help. KLU, which was slower on the walk before the matrix was extracted, now takes the same iterations in less than half the time and gives the same figures to 1e-6 LSB, so mid, walk, step, switches and supply_order use it. The step's code edges moved from 250 and 450 ns to 50 and 250 ns behind the same start-up edges as the walk. Breakpoints every 15 ps in the switches windows and a 10 ns largest step in supply_order were dropped, because they moved the device voltages by up to 2 mV and the Vref+ peak by 0.86 uA. The noise bench reads the output from the operating point of .noise instead of a separate one.

## Logic

- **Codes lost after the reset change.** Once rst_n was released through two flip-flops, the register left reset only after the clock edge at 150 ns, so the switches, walk and ramp benches, which take their first code there, lost it. The benches now release rst_n at 10 ns and add two start-up clock edges at 20 and 35 ns through a second source in series with the clock. The walk at typical gave the same error and power as before (0.0161 LSB, 1.719 mW, signoff sim).

## Model

- **One exponential does not follow the buffer's tail.** The buffer-alone step rings with a period of about 11 ns and pauses near 54 mV and 7 mV of error before it enters the band, so a straight fit to the logarithm of the error depends on where it starts. tau is fitted instead to the times at which the error last leaves each level from 20 mV down to 1 mV, with one slope shared by both steps. The slew-plus-exponential model then settles 3.5 % early on the rise and 2.5 % late on the fall against the buffer-alone step it was fitted to.
- **Falling slew at slow_cold below the plan.** The buffer-alone step gave 47.8 V/us falling (74 V/us rising) at slow_cold, against the plan's 50 V/us, which was set for the least-current case. The full-scale step still settles in 46.8 ns falling at slow_cold, so nothing was changed.
