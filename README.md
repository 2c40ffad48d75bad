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

RESULTS_TABLE

The least-current case of the plan (ff, -20 C, vdda 3.0 V, vddl 1.08 V, wcs resistors and capacitors) has no corner in the sign-off configuration. It was run once outside CI:

| Figure | Value | Run |
|---|---|---|
| settle_rise_ns, settle_fall_ns | 49.1 ns, 46.1 ns | `make least` (scripts/least_current.py step), schematic |
| least output-stage current during the steps | 30.7 uA | same run |
| phase_margin_deg at 0.3, 0.8, 1.3 V | 72.4, 72.4, 72.6 deg | `make least` (scripts/least_current.py loop), schematic |
| gbw_mhz at 0.3, 0.8, 1.3 V | 36.7, 38.1, 38.7 MHz | same run |
| dc_gain_db at 0.3 V | 77.0 dB | same run |
| buffer current at 0.8 V | 323 uA | same run |

The least-current falling slew of the buffer alone is 48 V/us against the 50 V/us budget (doc/failures.md), yet the step settles with 31 ns to spare.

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

BENCH_TIMES

## Notes

- Settling, the endpoint-fit error and DNL/INL are measured by the package ovarsmeas from waveforms that ngspice writes. It refuses a settling figure unless the output moved by 250 LSB and ended within 8 LSB of the ideal tap.
- The noise figure is from .noise at code 128 with the enables held by tie cells. A single rppd unit gives 4.06 nV/rtHz against 4.07 nV/rtHz for 4kTR in .noise, so the poly resistors do make noise there.
- Junction areas and perimeters are written on every MOS of our own cells with the kit's formula.
- doc/design_review.rst keeps the review cases and what covers them, and doc/failures.md the design failures met so far.
