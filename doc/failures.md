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
