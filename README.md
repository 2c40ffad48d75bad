# Ovars

Ovars is an 8-bit voltage DAC hard IP on IHP SG13G2 for the ambient-light cancellation loop of a wearable PPG receiver. A code taken on the rising clock edge selects one of 256 taps of an X-Y addressed Kelvin divider between Vref- (0.3 V) and Vref+ (1.3 V), and a two-stage Miller buffer drives the tap into 2 pF. The LSB is 3.90625 mV and a full-scale step must settle to 1.95 mV within 80 ns at 10 MS/s.

The divider has 16 coarse rppd shunts in series and, across each shunt, a string of 16 fine rppd units. The shunts set the coarse nodes, so the fine units carry only a sixteenth of the row voltage and the worst tap resistance stays low. Row and column transmission gates in sg13_hv MOS select the tap, 32 level shifters turn the 1.2 V one-hot lines into 3.3 V enables, and a beta-multiplier biases the buffer.

```
 d[7:0] clk rst_n (1.2 V)
   |
 ovars_logic     decoders, then 32 one-hot flip-flops (reset to code 0, released through two flip-flops)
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

The figures below come from one run of `.ci/run` in a clean clone with an empty HOME on 2026-12-24, at commit 5615401, which took 46 min 52 s on 8 cores. Its `signoff run signoff/ovars.toml` ended with SIGNOFF OPEN, with every open item in signoff/pending, and all three planted faults of that configuration were caught. The transistor figures equal those of the earlier run at 8ccdc56 to the digits shown. The DAC benches (step, walk, switches, supply_order, mid, noise) simulate the extracted netlist of the drawn matrix with every other block from its schematic. signoff labels them "schematic" because the other blocks have no layout, so the source column below gives the real source. The datasheet (doc/datasheet.md) gives every row of the same run with its minimum, typical and maximum.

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
| dnl, peak of 10 mismatch samples | at most 0.5 LSB | 0.030 LSB | typical | 0.022 to 0.030 LSB | model |
| inl, endpoint fit, peak of 10 samples | at most 1 LSB | 0.158 LSB | typical | 0.082 to 0.158 LSB | model |
| the same two figures from the 256-code transistor ramp, no mismatch (`make ramp`, outside CI) | | DNL 0.0004 LSB, INL 0.0064 LSB | typical only | | schematic with extracted matrix |
| model_agreement, full-scale settling | at most 10 % | 5.06 % | typical only | 5.06 % | model against schematic with extracted matrix |
| logic_bench, failures of the reset test and 256 codes, RTL and gates | 0 | 0 | no corner | 0 | Icarus |
| logic_codes | at least 256 | 256 | no corner | 256 | Icarus |
| logic_setup, worst of slow and fast with 5 % derate | at least 0 ns | 0.403 ns | slow | | OpenROAD flow |
| logic_hold | at least 0 ns | 0.125 ns | fast | | OpenROAD flow |
| logic_route, violations | 0 | 0 | | | OpenROAD flow |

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
| recovery slack of the asynchronous resets | at least 0 ns | 49.5 ns | slow, from rst_n |
| removal slack of the asynchronous resets | at least 0 ns | 0.190 ns | fast, release flip-flop to the register |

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

On a scratch copy whose generator drew shunt 7 at twice its length, the netlist and GDS were rebuilt, LVS matched, and the matrix bench gave a peak DNL of 0.79 to 0.82 LSB at typical (signoff sim, 10 samples). The same slip is now the planted fault double_shunt, which the dnl row catches through the model (see Model).

scripts/check_rules.py measures two of the kit's rules on the GDS: LU.b over the whole of every N+ area (within 20 um of a substrate tie) and the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2. `make rules` runs it on the matrix in CI and fails on any violation. The matrix has none, and its own tests build a failing and a passing layout for each rule.

## Model

model/ovars_core_model.sv is a real-number SystemVerilog model of ovars_core. It takes the one-hot row and column lines and gives out as a real. Its static output is v_os + (1 + e_gain)(v_tap - 0.8 V) + 0.8 V, with v_tap the tap of code 16 r + c. After a delay t_d from the line change it slews at SR_up or SR_down until it is within v_lin of the target, then settles as exp(-t/tau). Its parameters come from a file that the benches write from block simulations at the run's corner.

| Parameter | Block simulation |
|---|---|
| 256 tap voltages | .op of the extracted matrix between the bench references, with the sample's mismatch (benches/matrix.sp) |
| v_os, e_gain | DC sweep of the buffer alone in unity gain, 0.3 to 1.3 V (benches/model_buffer_dc.sp) |
| SR_up, SR_down, v_lin, tau | full-scale steps of the buffer alone behind the tap source impedance, two closed switches and the bus and vtap loads (benches/buffer_step.sp). The slew rates are fitted over 10 to 50 % of each swing. tau is fitted to the times at which the error last leaves each level from 20 mV down to 1 mV, because the tail rings, and v_lin is where the slew line meets the tail |
| t_d | the logic and one level shifter with 16 switches and its wire on each output, clock edge to the closing enable, plus the buffer's lag before its slew line (benches/model_delay.sp) |

No parameter comes from the whole-DAC step. The model bench (benches/model.py) runs the matrix .op, the DC sweep and the buffer step, then a 256-code ramp in Icarus with the RTL of ovars_logic driving the model, and reads each code settled. It sets t_d to 0, which its log says, because the delay bench takes about half a minute and cannot move a settled value. A run takes about 6 s, so the dnl and inl rows run 10 mismatch samples at each corner. At typical the model's parameters in the CI run above were t_d 3.25 ns, SR_up 97.3 V/us, SR_down 82.5 V/us, v_lin 108 mV and tau 5.96 ns (agreement bench log).

The agreement bench (benches/agreement.py) runs every block simulation, the model's full-scale steps in Icarus with the stimulus of benches/step.sp, and the whole-DAC transistor step itself, and measures both with the same settling code. In the CI run above the model settled in 36.3 ns rising and 37.9 ns falling against 38.2 ns and 36.7 ns on transistors, so the larger error is 5.06 % (rise). The planted fault double_shunt doubles the length of shunt 7 in circuits/gen_matrix.py and rebuilds the netlist and the GDS. LVS still matches, and in the CI run above the dnl row failed through the model in all 30 runs, 10 samples at each corner, with 0.790 to 0.821 LSB.

## Logic

rtl/ovars_logic.sv registers the decoded one-hot lines, so each line comes straight from a flip-flop. rst_n forces code 0 at once and is released through two flip-flops on clk, so the register always leaves reset on a clock edge of its own. The first code is therefore taken on the third rising edge after the release, and the transistor benches add two start-up clock edges before their first code edge.

| Bench | What it runs | Result in the CI run above |
|---|---|---|
| logic (benches/logic.py, benches/logic_tb.sv) | Icarus on the RTL and on the Yosys gate netlist with the kit's Verilog cell models, each with the model. Reset with d at random values, then releases at 13 offsets from 20 ns before to 49 ns after a clock edge, then all 256 codes in a shuffled order. It fails on any X or Z, on a second line, on a wrong line and on an output more than 0.5 LSB from the ideal tap plus the model's own static error | 0 failures, 256 codes on each |
| flow (scripts/flow.sh, scripts/flow/) | the stock OpenROAD-flow-scripts on ovars_logic with CORNERS = slow fast, a 5 % derate, a 10 MHz clock, d and rst_n 50 ns after the edge as the benches drive them, and 1.5 ns from the clock pin to the lines for the output delay, into 32 fF per line | setup 0.403 ns, hold 0.125 ns, 0 route violations, recovery 49.5 ns, removal 0.190 ns; 81 cells, 2 min |

The logic bench's model has ideal taps and hand-picked buffer figures, not a simulation, because no corner bears on it. Icarus ignores the cells' timing checks, so a release inside a flip-flop's recovery window is judged by the flow's recovery and removal rows, not by the gate run. The planted fault swap_row_outputs trades row lines 3 and 12 in the RTL and remakes the gate netlist, and the logic bench counts 128 failures (caught in the CI run above).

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
| `make ramp` | the full 256-code transistor ramp at typical (outside CI, about 3 h 15 min) |
| `make mid200` | 200 mismatch samples of the code-128 error at typical (outside CI) |
| `make datasheet RUN="..."` | writes doc/datasheet.md and its plots with scripts/datasheet.py from the output of the last signoff run of both configurations in build/signoff, naming that run as RUN |

`make all` rebuilds the generated files: the matrix and switch arrays (circuits/gen_matrix.py, circuits/gen_select.py), the matrix GDS in build/gds (never committed) and the logic netlist (Yosys maps rtl/ovars_logic.sv onto sg13g2_stdcell, and scripts/logic_to_spice.py writes circuits/ovars_logic.spice from it). CI checks that they equal the committed files.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. CI (`.ci/run`) also needs ngspice 45, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 PDK in $PDK_ROOT, GNU make and Python 3 with numpy and pytest. It installs make, Icarus and the Python packages of requirements.txt where they are missing. matplotlib, also in requirements.txt, is used only by the datasheet script.

signoff/ovars.toml judges the whole DAC and its blocks, and signoff/ovars_matrix.toml the drawn matrix alone (DRC, LVS, extraction, the gradient rows and the layout fault). Both include the locked limits unchanged. The matrix has a layout key in signoff/ovars.toml, so every DAC bench simulates its extracted netlist, and the configuration sets rshunt=1e12 because the extraction leaves each resistor body as a node held only by 1e15 ohm (see the failure notes).

Every row of the specification now has a bench. The unmet device-voltage rows stand in signoff/pending with their figures, as do the second channel and the design budgets and long runs that are not met yet. Three pending rows start with "tool:". signoff run refuses the locked matrix rows, whose deck uses no supply, because the locked rows give no reason for that, and it refuses a command bench that reads no netlist, so the own rule script cannot give rows. signoff sim of the matrix bench and `make rules` stand in, and both run in CI. The design budgets of the plan are rows of the project's own, each marked "Project row", because signoff judges a bench figure only through a row.

## Bench times

Wall-clock time of the slowest run of each bench, printed by scripts/bench_times.py at the end of the CI run at 5615401, with up to 8 runs sharing the machine, the matrix configuration beside them and the transistor ramp (`make ramp`) running on one more core. The design budget is 10 minutes a bench on one core and 30 minutes for the whole of CI.

| Bench | Time | Corner |
|---|---|---|
| walk | 30.7 min | fast_hot |
| step | 26.1 min | typical |
| agreement | 20.4 min | typical |
| switches | 11.4 min | fast_hot |
| supply_order | 7.4 min | slow_cold |
| level_shifter | 4.7 min | fast_hot, vdda 3.0 V |
| flow | 2.0 min | no corner |
| noise | 1.6 min | slow_cold |
| mid | 1.3 min | typical, one sample |
| model | 0.3 min | fast_hot, one sample |
| logic, startup, loop, tgate | under 0.1 min | |

The whole of CI took 46 min 52 s, over the 30-minute aim. The same benches ran 1.5 to 2 times longer than in the 21 min 25 s run at 8ccdc56 (walk 12.7 min, step 10.1 min there), and the agreement bench adds a second transistor step at typical. The walk, step, ramp and level_shifter benches set a largest time step, because ngspice otherwise holds every step at the print step (see the failure notes). Run by signoff sim with two or three other runs on the machine, the walk took 12.4 min at fast_hot and 8.1 min at slow_cold, and 19.6 min at typical after the reset change (signoff sim, with the ramp and three other simulation jobs on the machine). The walk stays over its 10-minute budget and stands in the pending list. The cause of the slower clean-clone runs since d260ab8 was not looked into.

The 256-code transistor ramp (`make ramp`, signoff sim at typical with no mismatch) ran on the circuits and benches of da6371c, with the extracted matrix, from 08:46 to 12:01 on 2026-12-24 (3 h 14 min of one core, beside other runs). It gave a peak DNL of 0.0004 LSB and a peak endpoint-fit INL of 0.0064 LSB over all 256 codes. The model bench gives 0.022 to 0.030 LSB and 0.082 to 0.158 LSB at typical, because it adds the matrix mismatch of 10 samples, which the ramp leaves out. Both are far inside the specification's 0.5 LSB and 1 LSB.

## Notes

- Settling, the endpoint-fit error and DNL/INL are measured by the package ovarsmeas from waveforms that ngspice writes. It refuses a settling figure unless the output moved by 250 LSB and ended within 8 LSB of the ideal tap.
- The noise figure is from .noise at code 128 with the enables held by tie cells. A single rppd unit gave 4.06 nV/rtHz against 4.07 nV/rtHz for 4kTR in a scratch .noise run of its schematic at typical, so the poly resistors do make noise there.
- Junction areas and perimeters are written on every MOS of our own cells with the kit's formula.
- doc/design_review.rst keeps the review cases and what covers them, and doc/failures.md the design failures met so far.
