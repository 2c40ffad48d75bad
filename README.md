# Ovars

Ovars is an 8-bit voltage DAC hard IP on IHP SG13G2 for the ambient-light cancellation loop of a wearable PPG receiver. A code taken on the rising clock edge selects one of 256 taps of an X-Y addressed Kelvin divider between Vref- (0.3 V) and Vref+ (1.3 V), and a two-stage Miller buffer drives the tap into 2 pF. The LSB is 3.90625 mV and a full-scale step must settle to 1.95 mV within 80 ns at 10 MS/s.

The divider has 16 coarse rppd shunts in series and, across each shunt, a string of 16 fine rppd units. The shunts set the coarse nodes, so the fine units carry only a sixteenth of the row voltage and the worst tap resistance stays low. Row and column transmission gates in sg13_hv MOS select the tap, 32 level shifters turn the 1.2 V one-hot lines into enables on the core rail, and a beta-multiplier biases the buffer. Every analog block runs from vcore, a 2.9 to 3.05 V rail that ovars_regulator makes from vdda, so no hv device sees more than its rated 3.3 V while vdda rises from 0 V in 1 us or longer.

```
 d[7:0] clk rst_n (1.2 V)
   |
 ovars_logic     decoders, then 32 one-hot flip-flops (reset to code 0, released through two flip-flops)
   | row[15:0] col[15:0]
 32 x ovars_level_shifter   1.2 V to vcore, sel and sel_b, opens fast and closes slow
   |                               |
 ovars_row_select               ovars_col_select
 256 gates, tap to bus c        16 gates, bus c to vtap
   ^ t1..t255                      |
 ovars_matrix                   ovars_buffer (vtap to out, 2 pF)  <- vbp <- ovars_bias
 vrefn .. 16 shunts .. vrefp, each with a string of 16 units

 vdda (3.0 to 3.6 V) -> ovars_regulator (reference vrefp) -> vcore (2.9 to 3.05 V) for every block above
```

## Results

The figures below come from one run of `.ci/run` in a clean clone with an empty HOME on 2026-12-25, at commit 6810b7c, which took 15 min 15 s on 8 cores. Its `signoff run signoff/ovars.toml` ended with SIGNOFF OPEN: 68 of its 70 spec items passed, the two that failed are project rows listed in signoff/pending, and all four planted faults were caught. `signoff run signoff/ovars_matrix.toml` ended with SIGNOFF PASS. The DAC benches simulate the extracted netlist of the drawn matrix with every other block from its schematic. signoff labels them "schematic" because the other blocks have no layout, so the source column gives the real source. doc/datasheet.md gives every row of the same run with its minimum, typical and maximum.

| Row | Limit | Worst | Corner of the worst | Typical | Source |
|---|---|---|---|---|---|
| function_typical, endpoint-fit error of the 22-code walk | at most 1 LSB | 0.0512 LSB | typical | 0.0512 LSB | schematic with extracted matrix |
| function, the same at every corner | at most 1 LSB | 0.0559 LSB | fast_hot | 0.0512 LSB | schematic with extracted matrix |
| settle_rise, 0 to 255 within 1.95 mV | at most 80 ns (50 ns stretch) | 49.5 ns | slow_cold | 38.5 ns | schematic with extracted matrix |
| settle_fall, 255 to 0 within 1.95 mV | at most 80 ns (50 ns stretch) | 47.3 ns | slow_cold | 36.9 ns | schematic with extracted matrix |
| phase_margin, 2 pF, output 0.3, 0.8 and 1.3 V | at least 55 deg | 65.2 deg | fast_hot | 70.1 deg | schematic |
| bias_startup, error 2 us after a 1 us ramp of vdda and the references | at most 10 % | 0.20 % | typical | 0.20 % | schematic |
| midcode_error, 3 sigma of 20 samples | within 4 LSB (2.5 stretch) | -1.20 LSB | fast_hot | -1.08 to +0.71 LSB | schematic with extracted matrix |
| noise at code 128, 1 Hz to 1 MHz | at most 100 uV | 29.0 uV | fast_hot | 26.2 uV | schematic with extracted matrix, .noise |
| power at 10 MS/s, both supplies and Vref+ | at most 2.4 mW | 1.76 mW | typical | 1.76 mW | schematic with extracted matrix |
| dnl, peak of 10 mismatch samples | at most 0.5 LSB | 0.030 LSB | typical | 0.022 to 0.030 LSB | model |
| inl, endpoint fit, peak of 10 samples | at most 1 LSB | 0.158 LSB | typical | 0.082 to 0.158 LSB | model |
| model_agreement, full-scale settling | at most 10 % | 5.73 % | typical only | 5.73 % | model against schematic with extracted matrix |
| logic_bench, failures of the reset test and 256 codes, RTL and gates | 0 | 0 | no corner | 0 | Icarus |
| logic_setup, logic_hold, worst of slow and fast with 5 % derate | at least 0 ns | 0.403 ns, 0.125 ns | slow, fast | | OpenROAD flow |
| logic_route, violations | 0 | 0 | | | OpenROAD flow |

The 256-code transistor ramp (`make ramp`) was last run before the core rail, and its record is in doc/verification.md.

## Running it

| Command | What it prints | Time on 8 cores |
|---|---|---|
| `make step` | builds the generated netlists, the logic and the matrix GDS, then runs the full-scale step at typical and prints its settling times (settle_rise_ns, settle_fall_ns), the output-stage current and the droop of vcore, with signoff's verdict on each row. It exits non-zero (make reports "Error 1") while the step bench's project row rail_recovery is missed, after printing every figure | about 4 min (the step took 2.7 min at typical inside the CI run above) |
| `make test` | the test command that CI runs: the measurement and rule tests (pytest), the own rule script on the matrix, `signoff run` of both configurations side by side, the bench times and the pending list. It prints each configuration's verdict, then the bench times and the pending list | 15 min in the CI run above |

Both need the tools listed under Sign-off. Other targets run outside CI:

| Command | What it does |
|---|---|
| `make rules` | LU.b and wide-metal spacing on the drawn matrix (scripts/check_rules.py) |
| `make least` | the loop and step benches at the least-current case, a corner of signoff/crossings.toml |
| `make crossings` | the tgate, level_shifter, loop, startup and the three regulator benches at every crossing case, and the device-voltage bench at ss, -20 C, vdda 3.6 V. It exits non-zero while the enable row is missed |
| `make refs-first` | the references applied before vdda, outside the operating conditions |
| `make ramp` | the full 256-code transistor ramp at typical (about 3 h 15 min before the core rail) |
| `make mid200` | 200 mismatch samples of the code-128 error at typical |
| `make datasheet RUN="..."` | writes doc/datasheet.md and its plots from the last signoff run of both configurations |

`make all` rebuilds the generated files: the matrix and switch arrays (circuits/gen_matrix.py, circuits/gen_select.py), the matrix GDS in build/gds (never committed) and the logic netlist (Yosys maps rtl/ovars_logic.sv onto sg13g2_stdcell, and scripts/logic_to_spice.py writes circuits/ovars_logic.spice from it). CI checks that they equal the committed files. The records of single runs (crossings, bench times, the transistor ramp, the decoupling study) are in doc/verification.md.

In the CI run above the 136 sign-off runs added up to 77.0 min, and with the four fault reruns and the matrix configuration all 206 runs added up to 83.4 min (scripts/bench_times.py). The slowest single run was the walk at fast_hot, 5.3 min.

## Core rail

ovars_regulator (circuits/ovars_regulator.spice) is an hv PMOS pass device (120u/0.5u) from vdda, driven through a source follower by a symmetrical OTA with a PMOS input pair, which compares vcore through an rppd divider (16/7) with vrefp. A lag network at the amplifier output keeps 50 dB of DC gain while the pass device's gm moves 20 times from no load to full load. The block has its own resistor-defined bias with a start-up, about 60 pF of thick-oxide MOS decoupling, and two floors: about 0.6 V while vrefp is low, and one VGS above a level that tracks vrefp while the loop is still coming up. At vdda of 3.0 V it runs in dropout.

Three parts hold the rail through load steps:
- A slew boost pulls the lag node down with about 15 uA once vcore is about 60 mV low, and it is off in regulation.
- The input wake (high while the core is powered) turns its rising edge into a pull of about 8 uA on the lag node for about 1 us, with no standing current. The power-down circuit must start the core current at least 0.3 us after that edge. Until power-down is built, ovars_core ties wake to vcore, so no edge ever occurs in the DAC.
- An NMOS sink takes any excess above about 3.02 V, 50 mV above the main loop's target, which is about four sigma of the two amplifiers' random offsets. Its loop is compensated through a cascode, with 0.49 pF from vcore into the cascode source, so the sink gate follows its amplifier within tens of nanoseconds.

| Project row | Bound | Worst | Where |
|---|---|---|---|
| vcore for vdda 3.1 to 3.6 V and loads 0 to 0.66 mA | 2.9 to 3.05 V | 2.964 to 2.970 V | slow_cold, fast_hot |
| dropout at vdda 3.0 V and 0.6 mA | at most 60 mV | 47.5 mV | slow_cold |
| the regulator's own current | at most 20 uA | 19.6 uA | fast_hot |
| loop phase margin, vdda 3.1, 3.3 and 3.6 V, loads 0 to 0.66 mA | at least 45 deg | 50.9 deg | fast_hot, vdda 3.6 V, 0.66 mA |
| error-amplifier DC gain | at least 30 dB | 49.1 dB | fast_hot |
| vcore through power-down exit (10 uA to 0.55 mA in 0.5 us), vdda 3.3 and 3.6 V | at least 2.9 V | 2.958 V | slow_cold |
| the same at vdda 3.0 V | at least 2.84 V | 2.893 V | slow_cold |
| vcore through power-down entry (0.55 mA to 10 uA over 2 us) | at most 3.05 V | 3.026 V | typical |
| vcore after a wake edge with no load following | at most 3.05 V | 3.032 V | fast_hot |
| vcore with 0.5 mA pushed in within 1 us | at most 3.05 V | 3.040 V | fast_hot |
| sink loop phase margin, 0.1 and 0.5 mA pushed in, pass device off and on | at least 45 deg | 82.1 deg | fast_hot |
| vcore with 0.5 mA pushed in at DC | at most 3.05 V | 3.022 V | slow_cold |
| worst device voltage with vrefp at 0 V (floor 0.51 to 0.66 V) | at most 3.3 V | 3.25 V | slow_cold |
| worst regulator device voltage while vdda comes up before the references | at most 3.3 V | 3.22 V | fast_hot (xfloor) |
| worst regulator device voltage in the DAC with vdda up and the references at 0 V | at most 3.3 V | 3.08 V | fast_hot |
| droop of vcore at a full-scale code change | at most 100 mV | 80.7 mV | fast_hot |
| droop left 50 ns after the code edge | at most 10 mV | 25.5 mV | typical, missed (5.3 mV at slow_cold, 24.5 mV at fast_hot) |

Every figure in the table comes from the CI run above. The regulator rows simulate the regulator's schematic alone, and the two droop rows and the supply_order row the whole DAC with the extracted matrix. The regulator bench (benches/regulator.sp) sweeps vdda and the load itself at every corner and takes the loop at each supply and load. The regulator_steps bench runs the regulator alone with the core as a bench current load through power-down exit and entry at vdda 3.0, 3.3 and 3.6 V, pushes 0.5 mA into vcore, and takes the sink loop. The regulator_vdda_first bench ramps vdda in 1 us with the references at 0 V, holds 5 us, then ramps the references in 1 us, and judges every regulator device over the whole run from its expanded netlist. There vcore peaked at 3.02 V after the references rose at every corner of the CI run. The step bench prints the droop of vcore at the code edges, and supply_order judges every regulator device with vdda up and the references down inside the DAC.

The sink loop crosses over at 1.8 to 2.1 MHz and rings less than 0.02 mV peak to peak 5 us after the push. The main loop's crossover at full load and vdda 3.3 V is 2.2 MHz at typical, below the 8 MHz of the plan, and the recovery row is missed because the error amplifier runs on about 1 uA inside the regulator's 20 uA budget (doc/failures.md). In supply_order the references go down for 0.8 us with vdda up, and vcore is then still on its way down, so the floor itself is judged by the regulator bench. The planted fault regulator_divider draws the top divider segment three times as long, so vcore regulates near 3.34 V. In the CI run above the fault lifted vcore to 3.34 V at every corner, and the row regulator_vcore_high caught it.

The regulator's device area, printed from its netlist by ovarsmeas.area in the regulator_vdda_first bench, is 22,364 um2: 720 um2 of MOS gates, 20,456 um2 of capacitors (xdecap 13,200 um2, xlag_c 4,000 um2, xpass_c 2,601 um2) and 1,188 um2 of rppd. This is about 2.8 times the drawn matrix. A step-bench study with a smaller xdecap (doc/verification.md) put the droop at 91 mV at fast_hot with 880u/10u (8,800 um2, about 41 pF) and at the 100 mV bound near 670u/10u. No row gates area, and the capacitor will be sized before the regulator is drawn.

## Device ratings

The kit's process specification rates |VGS| at 3.3 V for HV-NMOS with L of at least 0.6 um and HV-PMOS with L of at least 0.5 um. Every hv device is drawn at those lengths or longer, and only the regulator's own devices see vdda. The ratings hold for vdda rising from 0 V in 1 us or longer, the ramp of the startup and regulator_vdda_first benches (schematic, the CI run above). A faster vdda ramp takes regulator devices above 3.3 V, and a 100 ns ramp fails. The 100 ns case was seen in a schematic transient of ovars_core outside the project's benches, and no bench runs a ramp faster than 1 us. The switches bench runs the whole DAC through a full-scale step up and down at fast_hot with the time step held to 10 ps for 6 ns after each code edge. Its measurement (ovarsmeas/devices.py) reads the expanded netlist of the run itself, so every hv device of ovars_dac is judged, names the worst device in the bench log, and refuses a run in which the output did not step.

| Project row | Bound | Worst | Device or line |
|---|---|---|---|
| worst \|VGS\| of the hv devices of ovars_dac | at most 3.3 V | 3.114 V | level shifter keeper of row 0 (xlsr0.xkeep), 0.3 ns after the falling code edge |
| worst \|VGD\| | at most 3.3 V | 3.120 V | level shifter pull-up of column 0 (xlsc0.xpu_b) |
| worst \|VDS\| | at most 3.3 V | 3.114 V | level shifter pull-down of row 0 (xlsr0.xpd_b) |
| worst switch \|VGS\| or \|VGD\| | at most 3.3 V | 2.83 V | row 0, column 8 |
| enable rise above vcore | at most 0 mV | 16.4 mV | missed, listed as pending |
| level shifter \|VGS\|, \|VGD\|, \|VDS\| (level_shifter bench, vdda 3.0 to 3.6 V) | at most 3.3 V | 3.12 V | slow_cold, vdda 3.6 V |
| level shifter nodes below vss and above vcore | at most 200 mV | 89 mV, 130 mV | slow_cold, fast_hot |

All figures are from the CI run above. At the crossing ss, -20 C, vdda 3.6 V (`make crossings`, doc/verification.md) the worst device voltage was 3.105 V, the regulator's start-up pull-up, and the enable rose 18.6 mV above vcore. The enable row asks for 0 mV above the rail. The buses and vtap charge through the closed switches, and their gate-channel capacitance lifts the enable against a pull-up of finite resistance, so no driver holds it at 0 mV. With the rail the enable stays about 0.6 V below vdda, and the device rows show every switch within its rating.

## Drawn matrix

The matrix is drawn by scripts/draw_matrix.py on klayout.db with the kit's rppd PCell and a ring of the kit's ptap1 PCells on vss, and `make all` writes build/gds/ovars_matrix.gds. It takes every size from circuits/gen_matrix.py. The strings lie along x at a 4.82 um unit pitch, with a full ring of dummy units tied to vss, and the shunts form a column of their own. Segment r lies at position 4, 7, 8, 9, 6, 10, 5, 12, 3, 13, 2, 14, 1, 15, 0, 11 (r = 0 to 15, counted upwards), which keeps every partial sum of segment offsets within 4 pitches.

![Drawn matrix](doc/ovars_matrix.png)

`signoff run signoff/ovars_matrix.toml` in the same CI run ended with SIGNOFF PASS: area 7940.7 um2 (113.4 um x 70.0 um, against 20000 um2), no DRC error with the kit's deck, an LVS match, gradient_across 0.132 (at most 0.25), gradient_along 0.0143 LSB (at most 0.05 LSB), matrix_dnl at most 0.030 LSB and matrix_inl at most 0.158 LSB over 10 mismatch samples at each corner on the extracted matrix, and the layout fault (tap wires t37 and t38 swapped) caught by LVS. signoff run now judges both locked matrix rows itself, because the lock gives the reason why the matrix bench has no supply.

scripts/check_rules.py measures two of the kit's rules on the GDS: LU.b over the whole of every N+ area (within 20 um of a substrate tie) and the wide-metal spacing rules of Metal1 to Metal5 and TopMetal2. `make rules` runs it in CI and fails on any violation. The matrix has none, and the script's own tests build a failing and a passing layout for each rule.

## Model

model/ovars_core_model.sv is a real-number SystemVerilog model of ovars_core. It takes the one-hot row and column lines and gives out as a real. Its static output is v_os + (1 + e_gain)(v_tap - 0.8 V) + 0.8 V, with v_tap the tap of code 16 r + c. After a delay t_d from the line change it slews at SR_up or SR_down until it is within v_lin of the target, then settles as exp(-t/tau). Its parameters come from a file that the benches write from block simulations at the run's corner, each block fed from the regulator as in the DAC.

| Parameter | Block simulation |
|---|---|
| 256 tap voltages | .op of the extracted matrix between the bench references, with the sample's mismatch (benches/matrix.sp) |
| v_os, e_gain | DC sweep of the buffer alone in unity gain, 0.3 to 1.3 V (benches/model_buffer_dc.sp) |
| SR_up, SR_down, v_lin, tau | full-scale steps of the buffer alone behind the tap source impedance, two closed switches and the bus and vtap loads (benches/buffer_step.sp). tau is fitted to the times at which the error last leaves each level from 20 mV down to 1 mV, because the tail rings |
| t_d | the logic and one level shifter with 16 switches and its wire on each output, clock edge to the closing enable, plus the buffer's lag before its slew line (benches/model_delay.sp) |

No parameter comes from the whole-DAC step. The model bench (benches/model.py) reads each code settled and sets t_d to 0, which its log says. The agreement bench (benches/agreement.py) runs every block simulation, the model's full-scale steps in Icarus with the stimulus of benches/step.sp, and the whole-DAC transistor step itself, and measures both with the same settling code. In the CI run above the model settled in 36.3 ns rising and 37.9 ns falling against 38.5 ns and 36.9 ns on transistors at typical, so the larger error is 5.72 %. The planted fault double_shunt doubles the length of shunt 7 in circuits/gen_matrix.py and rebuilds the netlist and the GDS. LVS still matches, and the dnl row failed through the model in all 30 runs (0.790 to 0.821 LSB).

## Logic

rtl/ovars_logic.sv registers the decoded one-hot lines, so each line comes straight from a flip-flop. rst_n forces code 0 at once and is released through two flip-flops on clk, so the first code is taken on the third rising edge after the release.

| Bench | What it runs |
|---|---|
| logic (benches/logic.py, benches/logic_tb.sv) | Icarus on the RTL and on the Yosys gate netlist with the kit's Verilog cell models, each with the model. Reset with d at random values, releases at 13 offsets around a clock edge, then all 256 codes in a shuffled order. It fails on any X or Z, on a second line, on a wrong line and on an output more than 0.5 LSB from the ideal tap plus the model's own static error. The model has ideal taps and hand-picked buffer figures |
| flow (scripts/flow.sh, scripts/flow/) | the stock OpenROAD-flow-scripts on ovars_logic with CORNERS = slow fast, a 5 % derate, a 10 MHz clock and the benches' port delays |

## Operating conditions

| Condition | Range |
|---|---|
| vdda | 3.0 to 3.6 V |
| vdda rise from 0 V | 1 us or longer |
| vddl | 1.08 to 1.32 V |
| vrefp, vrefn | 1.3 V and 0.3 V from the bench, through 10 ohm |
| temperature | -20 to 85 C |
| load | 2 pF |

Bring vdda up first, with the references together with it or after it, and vddl at any time after vdda. Every enable stays open while vddl is at 0 V, and raising vddl with rst_n low selects code 0. vcore follows 2.3 times vrefp, so the references must stay up while the DAC is in use and go down with or before vdda. The references must not be applied while vdda is at 0 V, because the switch PMOS then conduct from the ladder into their wells. With the references applied first (`make refs-first`, signoff sim at b8911c3 on 2026-12-24), Vref+ gave 234 uA at typical and 218 uA at fast_hot while vdda was at 0 V, with a peak of 285 uA and 300 uA as vdda came up, against the 100 uA bound of the power-up sequence. That order is therefore outside the operating conditions. Once both supplies were up the current fell to the ladder's 66 uA and 73 uA.

## Sign-off

The project needs `signoff`, the project's tested sign-off command, which runs the benches at the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. CI (`.ci/run`) also needs ngspice 45, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 PDK in $PDK_ROOT, GNU make and Python 3 with numpy and pytest. It installs make, Icarus and the Python packages of requirements.txt where they are missing. matplotlib, also in requirements.txt, is used only by the datasheet script.

signoff/ovars.toml judges the whole DAC and its blocks, and signoff/ovars_matrix.toml the drawn matrix alone. Both include the locked limits unchanged. The matrix has a layout key in signoff/ovars.toml, so every DAC bench simulates its extracted netlist, and the configuration sets rshunt=1e12 because the extraction leaves each resistor body as a node held only by 1e15 ohm. The design budgets of the plan are rows of the project's own, each marked "Project row". One pending row starts with "tool:": signoff refuses a command bench that reads no netlist, so the own rule script cannot give rows, and `make rules` stands in, in CI.

## Open items

signoff/pending lists what is still unmet or unbuilt, each with its measured figure:

| Item | Figure |
|---|---|
| rail_recovery | 25.5 mV at typical against 10 mV |
| enable_above_vdda | 16.4 mV above vcore at fast_hot against 0 mV, out of reach for any driver |
| second_channel | not built |
| own_rule_rows | tool: the own rule script cannot be a signoff row, so `make rules` stands in |

The power-down mode is not built yet, so the regulator's wake input is tied off and the power-down states are judged on the regulator alone with the core as a bench current load.

## Notes

- Settling, the endpoint-fit error and DNL/INL are measured by the package ovarsmeas from waveforms that ngspice writes. It refuses a settling figure unless the output moved by 250 LSB and ended within 8 LSB of the ideal tap.
- The noise figure is from .noise at code 128 with the enables held by tie cells.
- Junction areas and perimeters are written on every MOS of our own cells with the kit's formula.
- doc/design_review.rst keeps the review cases and what covers them, doc/failures.md the design failures met so far, and doc/datasheet.md the datasheet.
