# Design failures

Each note gives what failed, why, and what changed. Figures are from scratch runs at the corner named, unless a bench is named.

## Buffer

- **Input pair out of saturation at 0.3 V (fast_hot).** A small NMOS mirror (12u/3u, then 18u/2u) had a high VGS, which lifted the first-stage output, and the pair margin fell to -188 mV with -85 mV of offset. The mirror was made wide and long (86u/3u), so its VGS sits near that of the output NMOS.
- **Systematic offset of 0.9 to 1.6 mV.** The mirror VGS was well above the output NMOS VGS (40u/2u against 160u/0.45u). Bringing the two VGS together (86u/3u against 500u/0.9u) gave 0.3 to 0.7 mV.
- **DC gain of 66 dB at 0.3 V.** The output NMOS at L = 0.45u had 110 to 160 uS of output conductance. It is now 500u/0.9u.
- **Phase margin of 53 to 58 deg at fast_hot.** The long mirror lowered the mirror pole. The nulling resistor was raised to about 4.2 kOhm, which moves the zero into the left half plane near the crossover.
- **Buffer current 451 uA at typical against the 450 uA budget.** Channel-length modulation in the 36-unit load (2.5 V across it against about 1 V in the reference diode) adds 1.4 uA. Not changed, because 35 units would break the second-stage current rule of design review R6 at fast_hot. The power row judges the total.
- **Least-current falling slew 48 V/us against 50 V/us.** The 0.5 to 1.1 V average at ff, -20 C, 3.0 V with wcs passives is short by 4 %, while the rising slew (50.8 V/us) and both peak slopes pass. The full-scale step at that case still settles well inside 80 ns (see the README).

## Bias

- **Start-up held off through the ramp (ss, -20 C).** The first pull-up (0.5u/100u) drew channel charge from the kick node, and vbn coupled to 0.7 V turned the full-size sense device on, so the core started only after the ramp. The sense device was cut to 1/8 of the mirror, the pull-up narrowed to 0.2u/100u, and a 7u x 7u cap_cmim from vdda to kick was added.
- **A bench source started the core by itself.** Fixed 1.5 V drains forward-biased the measuring device's drain junction while vdda was below 1.5 V. The measuring sink now ramps with vdda.
- **.op cannot show the start-up.** With the injector removed, .op still finds 10 uA, while the ramp leaves the core off (bias_error_pct 99.9998). Only the ramp judges the start-up, and the startup bench is the one that does.
- **Empty figures from the first startup bench.** Vectors of the .op plot are not current after tran, and passing them through string variables lost precision. The bench now reads them with setplot.

## Whole DAC

- **Walk too slow at reltol = 1e-4.** The 22-code walk took 12 min 50 s at typical with stand-ins for the level shifters and the buffer, against 2 min 47 s at the default reltol (1e-3) with method=gear, and both gave the same codes to 0.0001 LSB. A step at both tolerances gave settling times within 0.04 ns. The configuration now uses method=gear with the default tolerance. The sparse solver KLU was slower on this circuit.

## Level shifter

- **Symmetric latch woke half-way with vddl at 0 V** (sel at 1.6 V, typical). Both pull-downs are off, so nothing chooses the state. A cap_cmim from lat_b to vdda and a long keeper on lat gated by lat_b were added.
- **Keeper alone still woke wrong.** The keeper cannot act until lat_b passes the NMOS threshold, and the gate capacitance of the strong open-edge drivers pulled lat up with vdda first. The explicit capacitor from lat_b to vdda fixed it.
- **Latch stuck mid-way with 465 uA static current.** A 0.5u/1u keeper was stronger than the 0.3u/1.5u pull-up it must let through. The keeper is now 0.3u/3u and the pull-downs are far stronger than the cross-coupled PMOS.
- **Skew against wake-up.** With sel and sel_b driven from separate latch nodes, the open-edge drivers loaded the node that must stay low at wake-up. Both outputs are now taken from lat.
- **Close delay spread 1.65 times over the corners** (1.9 to 3.15 ns, gap 1.08 ns) when set by a weak PMOS. An rppd resistor in series with the lat pull-up now sets it (1.93 to 2.84 ns, first-edge gap at least 1.19 ns).
- **Crossing woke with sel at 3.6 V** after the lat pull-down and the sel_b PMOS were widened, from the extra PMOS gate coupling on lat. Fixed as for the keeper case.
- **Device voltages over the rating.** Full-swing 3.6 V gates give |VGS| up to 3.86 V at fast_hot against 3.3 V, and lat dips 0.26 V below vss on the close edge through the pull-down's gate-drain capacitance. Not fixed: a protected output stage is not built, and the rows shifter_vgs, shifter_vgd and shifter_vds stand as unmet in the pending list.

## Benches

- **Noise analysis aborted with a convergence error.** The noise bench's input source had no AC value, and ngspice reports that as "Too many iterations without convergence" on this circuit. Vrefp now carries ac 1, which leaves the output noise unchanged.
- **Every enable counted as closed in supply_order.** A `>` inside a `let` line of the control section is taken as output redirection, so the comparison was never made. The bench uses `gt`, `lt` and `and`.
- **Walk over its 10-minute budget.** With every block in transistors the 22-code walk took 17 min 9 s at typical, 19 min 51 s at fast_hot and 26 min 27 s at slow_cold (signoff sim, one corner each, with other runs sharing the machine). Three attempts are recorded above: the default reltol (4.6 times faster than 1e-4), KLU (slower) and a 1 ns print step, which did not help. The budget stays unmet and is listed as pending.
