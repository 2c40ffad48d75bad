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

Every figure below is from transistor schematics (the matrix is not drawn yet) with estimated wire loads. The run that made each one is named in the last column.

All figures in this table come from one `signoff run signoff/ovars.toml` in a clean clone under `.ci/run` on 2026-12-23, whose whole run took 25 min 12 s on 8 cores.

| Row | Limit | Worst | Corner of the worst | Typical | Source |
|---|---|---|---|---|---|
| function_typical, endpoint-fit error of the 22-code walk | at most 1 LSB | 0.0163 LSB | typical | 0.0163 LSB | schematic |
| function, the same at every corner | at most 1 LSB | 0.0275 LSB | fast_hot | 0.0163 LSB | schematic |
| settle_rise, 0 to 255 within 1.95 mV | at most 80 ns (50 ns stretch) | 49.4 ns | slow_cold | 38.1 ns | schematic |
| settle_fall, 255 to 0 within 1.95 mV | at most 80 ns (50 ns stretch) | 46.9 ns | slow_cold | 36.8 ns | schematic |
| phase_margin, 2 pF, output 0.3, 0.8 and 1.3 V | at least 55 deg | 65.2 deg | fast_hot | 70.0 deg | schematic |
| bias_startup, error 2 us after a 1 us ramp | at most 10 % | 0.0005 % | slow_cold | 0.0002 % | schematic |
| midcode_error, 3 sigma of 20 samples | within 4 LSB (2.5 stretch) | -1.21 LSB | fast_hot | -1.13 to +0.96 LSB | schematic |
| noise at code 128, 1 Hz to 1 MHz | at most 100 uV | 28.9 uV | fast_hot | 26.1 uV | schematic, .noise |
| power at 10 MS/s, both supplies and Vref+ | at most 2.4 mW | 1.70 mW | typical | 1.70 mW | schematic |
| dnl, inl, model_agreement, logic rows | | not measured | | | not built yet |

The typical settling, phase margin and noise figures are from the same run's typical corner (spec/values.csv). A 200-sample run of the code-128 error at typical (`make mid200`) gave a sigma of 0.33 LSB.

The budgets of the plan are project rows. In the same run every one is met except the device voltages of the level shifter (R9):

| Project row | Bound | Worst | Where |
|---|---|---|---|
| buffer phase margin target | at least 65 deg | 65.2 deg | fast_hot |
| buffer GBW | at least 25 MHz | 36.3 MHz | slow_cold |
| buffer DC gain | at least 70 dB | 70.2 dB | fast_hot at 0.3 V |
| buffer saturation margin | at least 50 mV | 123 mV | fast_hot at 0.3 V |
| least output-stage current in a step | at least 10 uA | 31.7 uA | slow_cold |
| bias current of one unit | 6.5 to 15.5 uA | 7.36 to 14.1 uA | slow_cold, fast_hot |
| switch on-resistance | at most 3 kOhm | 2.24 kOhm | ss, 85 C, 3.0 V |
| break before make, first output | at least 1 ns | 1.26 ns | fast_hot, vdda 3.6 V |
| level shifter close delay | at most 3 ns | 2.59 ns | slow_cold, vdda 3.0 V |
| enables closed at power-up with vddl at 0 V | 0 | 0 | every corner |
| peak Vref+ current at power-up | at most 100 uA | 73 uA | fast_hot |
| worst hv VGS, VGD, VDS in the level shifter | at most 3.3 V | 3.86, 3.86, 3.75 V | missed, pending |

The least-current case of the plan (ff, -20 C, vdda 3.0 V, vddl 1.08 V, wcs resistors and capacitors) has no corner in the sign-off configuration. It was run once outside CI:

| Figure | Value | Run |
|---|---|---|
| settle_rise_ns, settle_fall_ns | 49.1 ns, 46.1 ns | `make least` (scripts/least_current.py step), schematic |
| least output-stage current during the steps | 30.7 uA | same run |
| phase_margin_deg at 0.3, 0.8, 1.3 V | 72.4, 72.4, 72.6 deg | `make least` (scripts/least_current.py loop), schematic |
| gbw_mhz at 0.3, 0.8, 1.3 V | 36.7, 38.1, 38.7 MHz | same run |
| dc_gain_db at 0.3 V | 77.0 dB | same run |
| buffer current at 0.8 V | 323 uA | same run |

The least-current falling slew of the buffer alone is 48 V/us against the 50 V/us budget (see Design failures, Buffer), yet the step settles with 31 ns to spare.

## Commands

| Command | What it does |
|---|---|
| `make step` | builds the generated netlists and the logic, then runs the full-scale step at typical and prints its settling times |
| `make test` | the test command: the measurement tests, `signoff run signoff/ovars.toml`, and the pending list |
| `make ramp` | the full 256-code transistor ramp at typical (hours, outside CI) |
| `make mid200` | 200 mismatch samples of the code-128 error at typical (outside CI) |

`make all` rebuilds the generated files: the matrix and switch arrays (circuits/gen_matrix.py, circuits/gen_select.py) and the logic netlist (Yosys maps rtl/ovars_logic.sv onto sg13g2_stdcell, and scripts/logic_to_spice.py writes circuits/ovars_logic.spice from it). CI checks that they equal the committed files.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. CI (`.ci/run`) also needs ngspice 45, Yosys with read_slang, the IHP SG13G2 PDK in $PDK_ROOT, GNU make and Python 3 with numpy and pytest (installed from requirements.txt).

Rows of the specification that need parts not built yet (the real-number model, the logic bench and flow, the drawn matrix) stand in signoff/pending with their reasons, as do the unmet device-voltage rows of the level shifter. The design budgets of the plan are rows of the project's own in signoff/ovars.toml, each marked "Project row", because signoff judges a bench figure only through a row.

## Bench times

Wall-clock time of the slowest run of each bench, printed by scripts/bench_times.py at the end of the same CI run, with up to 8 runs sharing the machine. The design budget is 10 minutes a bench on one core and 30 minutes for the whole of CI.

| Bench | Time | Corner |
|---|---|---|
| walk | 25.1 min | slow_cold |
| step | 10.9 min | slow_cold |
| supply_order | 2.6 min | slow_cold |
| noise | 0.7 min | slow_cold |
| level_shifter | 0.5 min | slow_cold, vdda 3.3 V |
| mid | 0.3 min | slow_cold, one sample |
| startup, loop, tgate | under 0.1 min | |

The walk and the step miss the 10-minute budget, and the walk stands in the pending list. The whole of CI stays inside 30 minutes. The 256-code transistor ramp (`make ramp`) has not been run yet.

## Notes

- Settling, the endpoint-fit error and DNL/INL are measured by the package ovarsmeas from waveforms that ngspice writes. It refuses a settling figure unless the output moved by 250 LSB and ended within 8 LSB of the ideal tap.
- The noise figure is from .noise at code 128 with the enables held by tie cells. A single rppd unit gives 4.06 nV/rtHz against 4.07 nV/rtHz for 4kTR in .noise, so the poly resistors do make noise there.
- Junction areas and perimeters are written on every MOS of our own cells with the kit's formula.
- doc/design_review.rst keeps the review cases and what covers them, and doc/failures.md the design failures met so far.
