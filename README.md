# Ovars

Ovars is an 8-bit voltage DAC hard IP on IHP SG13G2 for the ambient-light cancellation loop of a wearable PPG receiver. A code taken on the rising clock edge selects one of 256 taps of an X-Y addressed Kelvin divider between Vref- (0.3 V) and Vref+ (1.3 V), and a two-stage Miller buffer drives the tap into 2 pF. The LSB is 3.90625 mV and a full-scale step must settle to 1.95 mV within 80 ns at 10 MS/s.

The divider has 16 coarse rppd shunts in series and, across each shunt, a string of 16 fine rppd units. The shunts set the coarse nodes, so the fine units carry only a sixteenth of the row voltage and the worst tap resistance stays low. Row and column transmission gates in sg13_hv MOS select the tap, 32 level shifters turn the 1.2 V one-hot lines into 3.3 V enables, and a beta-multiplier biases the buffer.

```
 d[7:0] clk rst_n (1.2 V)
   |
 ovars_logic     decoders, then 32 one-hot flip-flops (reset to code 0)
   | row[15:0] col[15:0]
 32 x ovars_level_shifter   1.2 V to 3.3 V, sel and sel_b, opens fast and closes slow
   |                               |
 ovars_row_select               ovars_col_select
 256 gates, tap to bus c        16 gates, bus c to vtap
   ^ t1..t255                      |
 ovars_matrix                   ovars_buffer (vtap to out, 2 pF)  <- vbp <- ovars_bias
 vrefn .. 16 shunts .. vrefp, each with a string of 16 units
```

## Results

The figures below come from one run of `.ci/run` in a clean clone with an empty HOME on 2026-12-24, at commit 8ccdc56, which took 21 min 25 s on 8 cores. Its `signoff run signoff/ovars.toml` ended with SIGNOFF OPEN. An earlier clean-clone run at commit 52c6137, before the tie ring was drawn from ptap1 cells, gave the same figures. The DAC benches (step, walk, switches, supply_order, mid, noise) simulate the extracted netlist of the drawn matrix with every other block from its schematic. signoff labels them "schematic" because the other blocks have no layout, so the source column below gives the real source.

| Row | Limit | Worst | Corner of the worst | Typical | Source |
|---|---|---|---|---|---|
| function_typical, endpoint-fit error of the 22-code walk | at most 1 LSB | 0.0161 LSB | typical | 0.0161 LSB | schematic with extracted matrix |
| function, the same at every corner | at most 1 LSB | 0.0273 LSB | fast_hot | 0.0161 LSB | schematic with extracted matrix |
| settle_rise, 0 to 255 within 1.95 mV | at most 80 ns (50 ns stretch) | 49.5 ns | slow_cold | 38.2 ns | schematic with extracted matrix |
| settle_fall, 255 to 0 within 1.95 mV | at most 80 ns (50 ns stretch) | 46.8 ns | slow_cold | 36.7 ns | schematic with extracted matrix |
| phase_margin, 2 pF, output 0.3, 0.8 and 1.3 V | at least 55 deg | 65.2 deg | fast_hot | 70.0 deg | schematic |
| bias_startup, error 2 us after a 1 us ramp | at most 10 % | 0.0005 % | slow_cold | 0.0002 % | schematic |
| midcode_error, 3 sigma of 20 samples | within 4 LSB (2.5 stretch) | -1.36 LSB | fast_hot | -1.19 to +0.79 LSB | schematic with extracted matrix |
| noise at code 128, 1 Hz to 1 MHz | at most 100 uV | 28.8 uV | fast_hot | 26.1 uV | schematic with extracted matrix, .noise |
| power at 10 MS/s, both supplies and Vref+ | at most 2.4 mW | 1.72 mW | typical | 1.72 mW | schematic with extracted matrix |
| dnl, inl, model_agreement, logic rows | | not measured | | | not built yet |

The typical figures are from the same run's typical corner (spec/values.csv). A 200-sample run of the code-128 error at typical (`make mid200`, an earlier design with the schematic matrix) gave a sigma of 0.33 LSB.

The budgets of the plan are project rows. In the same run every one is met except the device voltages of the level shifter (R9) and of the switches (R16). The buffer, bias, switch and level shifter rows come from block benches on schematics. The output-stage current, the power-up rows and the two switch-voltage rows come from DAC benches, which are schematic with extracted matrix.

| Project row | Bound | Worst | Where |
|---|---|---|---|
| buffer phase margin target | at least 65 deg | 65.2 deg | fast_hot |
| buffer GBW | at least 25 MHz | 36.3 MHz | slow_cold |
| buffer DC gain | at least 70 dB | 70.2 dB | fast_hot at 0.3 V |
| buffer saturation margin | at least 50 mV | 123 mV | fast_hot at 0.3 V |
| least output-stage current in a step | at least 10 uA | 31.7 uA | slow_cold |
| bias current of one unit | 6.5 to 15.5 uA | 7.36 to 14.1 uA | slow_cold, fast_hot |
| switch on-resistance | at most 3 kOhm | 2.27 kOhm | ss, 85 C, 3.0 V |
| break before make, first output | at least 1 ns | 1.37 ns | fast_hot, vdda 3.6 V |
| level shifter close delay | at most 3 ns | 2.64 ns | slow_cold, vdda 3.0 V |
| level shifter open delay | at most 3 ns | 0.83 ns | slow_cold, vdda 3.6 V |
| enables closed at power-up with vddl at 0 V | 0 | 0 | every corner |
| peak Vref+ current at power-up | at most 100 uA | 73 uA | fast_hot |
| worst hv VGS, VGD, VDS in the level shifter | at most 3.3 V | 3.88, 3.88, 3.75 V | missed, pending |
| worst transient switch VGS through a full-scale step | at most 3.3 V | 3.54 V | fast_hot, missed, pending |
| enable rise above vdda through the same step | at most 0 mV | 25.6 mV | fast_hot, missed, pending |

The switches are sized at the shortest lengths that the kit's process specification rates for 3.3 V (NMOS 3u/0.6u, PMOS 1u/0.5u). An .ac run of the bare switch schematics (signoff sim of a scratch bench, not kept) gave 41.6 fF of devices on a column bus, to which the 40 fF wire estimate adds, and 156 fF of NMOS gates on an enable line at typical (161 fF at fast_hot), to which 30 fF of wire adds.

## Drawn matrix

The matrix is drawn by scripts/draw_matrix.py on klayout.db with the kit's rppd PCell and a ring of the kit's ptap1 PCells on vss, and `make all` writes build/gds/ovars_matrix.gds. It takes every size from circuits/gen_matrix.py. The strings lie along x at a 4.82 um unit pitch and 1.4 um apart, with a full ring of dummy units tied to vss. The shunts form a column of their own at a 3.7 um pitch, with a dummy at each end. Segment r lies at position 4, 7, 8, 9, 6, 10, 5, 12, 3, 13, 2, 14, 1, 15, 0, 11 (r = 0 to 15, counted upwards), which keeps every partial sum of segment offsets within 4 pitches. Taps of the strings in the lower eight positions leave on Metal2 and those of the upper eight on Metal3.

![Drawn matrix](doc/ovars_matrix.png)

doc/ovars_matrix.png is written from the GDS by scripts/plot_matrix.py. `signoff run signoff/ovars_matrix.toml` in the same CI run gave:

| Check or row | Result |
|---|---|
| area (ovars_matrix.area_um2) | 7940.7 um2, 113.4 um x 70.0 um, against 20000 um2 |
| DRC (kit deck) | 0 errors |
| LVS | match |
| gradient_across, drawn over plain order, 1 % per 100 um across the strings | 0.132 (0.0233 LSB against 0.177 LSB), at most 0.25 |
| gradient_along, peak INL for 1 % per 100 um along the strings | 0.0143 LSB, at most 0.05 LSB |
| fault: tap wires t37 and t38 swapped in the layout script | caught by LVS |
| matrix_dnl, matrix_inl | refused by signoff run (the bench uses no {vdd}, and the locked rows give no reason), so they stand in the pending list |

In the same CI run, `signoff sim signoff/ovars_matrix.toml matrix --samples 10` judged both locked rows met at every corner on the extracted matrix:

| Corner | Peak DNL, 10 samples | Peak INL, 10 samples |
|---|---|---|
| typical | 0.022 to 0.030 LSB | 0.082 to 0.158 LSB |
| slow_cold | 0.022 to 0.030 LSB | 0.082 to 0.158 LSB |
| fast_hot | 0.022 to 0.030 LSB | 0.082 to 0.158 LSB |

On a scratch copy whose generator drew shunt 7 at twice its length, the netlist and GDS were rebuilt, LVS matched, and the matrix bench gave a peak DNL of 0.79 to 0.82 LSB at typical (signoff sim, 10 samples). That fault reaches the dnl row once the model exists.

scripts/check_rules.py measures two of the kit's rules on the GDS: LU.b over the whole of every N+ area (within 20 um of a substrate tie) and the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2. `make rules` runs it on the matrix in CI and fails on any violation. The matrix has none, and its own tests build a failing and a passing layout for each rule.

## Crossings

signoff/crossings.toml includes the sign-off configuration and adds the crossing cases of the plan's Corners section as corners of their own, so `signoff sim` runs the benches there with the netlists and options of sign-off. On 2026-12-24, on the circuits and benches of commit 529c205, `make crossings` ran the tgate, level_shifter, loop and startup benches at every case on the blocks' schematics, and `make least` ran the loop bench and the step at the least-current case, the step with the extracted matrix. Rows that sweep vdd or temperature keep their sweep at every case, so the switch on-resistance below is the worse of -20 C and 85 C, and the level shifter figures are the worst over vdda of 3.0, 3.3 and 3.6 V. signoff sim judged every row met at every case except the level shifter's device voltages at vdda of 3.3 V or more, as at the sign-off corners, so `make crossings` ends with an error.

| Case | ron (kOhm) | close, open (ns) | first gap (ns) | LS VGS at vdda 3.0, 3.3, 3.6 V (V) | PM (deg) | GBW (MHz) | DC gain (dB) | headroom (mV) | bias unit (uA) |
|---|---|---|---|---|---|---|---|---|---|
| least: ff, -20 C, 3.0 V, 1.08 V, wcs | 1.73 | 2.34, 0.54 | 1.55 | 3.22, 3.52, 3.81 | 72.4 | 36.7 | 77.0 | 179 | 7.16 |
| ss, 85 C, 3.0 V, 1.08 V | 2.27 | 2.74, 0.89 | 1.57 | 3.20, 3.50, 3.80 | 71.6 | 38.2 | 71.6 | 126 | 11.90 |
| ff, 85 C, 3.0 V, 1.08 V | 1.73 | 2.43, 0.60 | 1.54 | 3.23, 3.52, 3.82 | 69.8 | 38.5 | 71.8 | 130 | 11.51 |
| ss, -20 C, vdda 3.6 V, vddl 1.08 V | 1.36 | 2.50, 0.84 | 1.45 | 3.19, 3.49, 3.79 | 69.9 | 41.0 | 76.2 | 171 | 8.88 |
| sf, 27 C, 3.3 V, 1.2 V | 1.58 | 2.38, 0.58 | 1.56 | 3.24, 3.53, 3.83 | 69.6 | 40.2 | 74.3 | 153 | 9.90 |
| fs, 27 C, 3.3 V, 1.2 V | 1.43 | 2.27, 0.57 | 1.38 | 3.27, 3.56, 3.86 | 70.5 | 40.0 | 74.7 | 154 | 10.15 |
| ss, 27 C, 3.3 V, 1.2 V, bcs | 1.67 | 2.31, 0.69 | 1.35 | 3.24, 3.54, 3.84 | 66.3 | 44.6 | 73.5 | 146 | 12.23 |
| ff, 27 C, 3.3 V, 1.2 V, wcs | 1.35 | 2.38, 0.48 | 1.59 | 3.26, 3.56, 3.85 | 73.3 | 36.6 | 75.5 | 160 | 8.41 |

At every case, signoff sim gave the following:
- the bias start-up error stays below 0.001 %;
- the start-up injector draws at most 0.0023 nA;
- the level shifter idles at most at 7.46 nA;
- its enables stay within 1.12 mV above vdda and 1.73 mV below vss (printed by the level_shifter bench, no row).

The full-scale step at the least-current case settles in 49.2 ns rising and 46.0 ns falling, with at least 30.7 uA in the output stage. signoff/crossings.toml replaces a runner of our own that wrote its own decks. On commit 52c6137 that runner gave figures that differ from these by at most about 0.05 in the table's units at the points that both ran (compared by hand for the least, ss_hot_low and ff_hot_low cases), and the same least-current step.

## Commands

| Command | What it does |
|---|---|
| `make step` | builds the generated netlists, the logic and the matrix GDS, then runs the full-scale step at typical and prints its settling times |
| `make test` | the test command: the measurement and rule tests, the own rule script on the matrix, `signoff run` of both configurations side by side, the matrix bench at each corner, the bench times and the pending list |
| `make rules` | LU.b and wide-metal spacing on the drawn matrix (scripts/check_rules.py) |
| `make least` | the loop and step benches at the least-current case, a corner of signoff/crossings.toml (outside CI) |
| `make crossings` | the tgate, level_shifter, loop and startup benches at every crossing case of signoff/crossings.toml (outside CI); it fails while the level shifter's device voltages miss |
| `make ramp` | the full 256-code transistor ramp at typical (outside CI) |
| `make mid200` | 200 mismatch samples of the code-128 error at typical (outside CI) |

`make all` rebuilds the generated files: the matrix and switch arrays (circuits/gen_matrix.py, circuits/gen_select.py), the matrix GDS in build/gds (never committed) and the logic netlist (Yosys maps rtl/ovars_logic.sv onto sg13g2_stdcell, and scripts/logic_to_spice.py writes circuits/ovars_logic.spice from it). CI checks that they equal the committed files.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. CI (`.ci/run`) also needs ngspice 45, Yosys with read_slang, the IHP SG13G2 PDK in $PDK_ROOT, GNU make and Python 3 with numpy and pytest (installed from requirements.txt).

signoff/ovars.toml judges the whole DAC and its blocks, and signoff/ovars_matrix.toml the drawn matrix alone (DRC, LVS, extraction, the gradient rows and the layout fault). Both include the locked limits unchanged. The matrix has a layout key in signoff/ovars.toml, so every DAC bench simulates its extracted netlist, and the configuration sets rshunt=1e12 because the extraction leaves each resistor body as a node held only by 1e15 ohm (see the failure notes).

Rows of the specification that need parts not built yet (the real-number model, the logic bench and flow) stand in signoff/pending with their reasons, as do the unmet device-voltage rows. Three pending rows start with "tool:". signoff run refuses the locked matrix rows, whose deck uses no supply, because the locked rows give no reason for that, and it refuses a command bench that reads no netlist, so the own rule script cannot give rows. signoff sim of the matrix bench and `make rules` stand in, and both run in CI. The design budgets of the plan are rows of the project's own, each marked "Project row", because signoff judges a bench figure only through a row.

## Bench times

Wall-clock time of the slowest run of each bench, printed by scripts/bench_times.py at the end of the same CI run, with up to 8 runs sharing the machine and the matrix configuration beside them. The design budget is 10 minutes a bench on one core and 30 minutes for the whole of CI.

| Bench | Time | Corner |
|---|---|---|
| walk | 12.7 min | fast_hot |
| step | 10.1 min | slow_cold |
| switches | 6.5 min | fast_hot |
| supply_order | 4.8 min | fast_hot |
| level_shifter | 2.7 min | slow_cold, vdda 3.3 V |
| noise | 1.0 min | slow_cold |
| mid | 0.7 min | typical, one sample |
| startup, loop, tgate | under 0.1 min | |

The walk, step, ramp and level_shifter benches set a largest time step, because ngspice otherwise holds every step at the print step (see the failure notes). Run by signoff sim with two or three other runs on the machine, the walk took 12.4 min and the step 9.5 min at fast_hot, and the walk 8.1 min at slow_cold. The walk stays over the 10-minute budget and stands in the pending list, and the step sits at its edge. The whole of CI took 21 min 25 s. A later clean-clone run of `.ci/run` at commit d260ab8, on a machine of the same kind after a restart, gave the same figures but took 34 min 37 s, over the 30-minute aim: every bench ran 1.5 to 2 times longer (walk 23.1 min at fast_hot, step 19.9 min at slow_cold, switches 7.4 min, supply_order 6.3 min). The circuit and benches did not change between the two runs, and the cause of the slower runs was not looked into. The 256-code transistor ramp (`make ramp`) has not finished a run yet.

## Notes

- Settling, the endpoint-fit error and DNL/INL are measured by the package ovarsmeas from waveforms that ngspice writes. It refuses a settling figure unless the output moved by 250 LSB and ended within 8 LSB of the ideal tap.
- The noise figure is from .noise at code 128 with the enables held by tie cells. A single rppd unit gave 4.06 nV/rtHz against 4.07 nV/rtHz for 4kTR in a scratch .noise run of its schematic at typical, so the poly resistors do make noise there.
- Junction areas and perimeters are written on every MOS of our own cells with the kit's formula.
- doc/design_review.rst keeps the review cases and what covers them, and doc/failures.md the design failures met so far.
