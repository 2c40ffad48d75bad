# Verification runs

These are the records of single runs behind the README's figures. Each names its commit, its command and what it ran. The front page quotes only the clean-clone CI run.

## Clean-clone CI run at b8911c3

`.ci/run` ran in a fresh clone of commit b8911c3 in a new folder with an empty HOME on 2026-12-24, and exited 0 after 38 min 5 s. scripts/bench_times.py printed the wall-clock time of the slowest run of each bench, with up to 12 runs sharing the 8 cores:

| Bench | Time | Corner |
|---|---|---|
| walk | 14.6 min | fast_hot |
| switches | 13.7 min | fast_hot |
| step | 9.8 min | typical |
| agreement | 8.8 min | typical |
| supply_order | 7.6 min | slow_cold |
| noise | 3.1 min | slow_cold |
| mid | 2.1 min | slow_cold, one sample |
| flow | 0.9 min | no corner |
| level_shifter | 0.5 min | fast_hot, vdda 3.0 V |
| model | 0.3 min | typical, one sample |
| startup, regulator, loop, logic, tgate | 0.1 min or less | |

All 130 runs together took 221 CPU-minutes, against 144 at b56a554 before the core rail. The step now holds each code 200 ns instead of 300 ns. The switches bench holds its step to 10 ps for 6 ns after each code edge (about 2,640 steps in each window), and supply_order runs 6.6 us instead of 5 us and writes every hv device node. signoff started the switches bench about 22 min into the run, after the mismatch samples of mid and model, so it set the end of the run. The whole of CI stayed over its 30-minute aim, and this is listed under Open items in the README.

## Crossings on the core rail

`make crossings` ran on the circuits and benches of b8911c3 on 2026-12-24 (signoff sim of signoff/crossings.toml). The tgate, level_shifter, loop, startup and regulator benches met every row at all eight crossing cases, with each block fed from the regulator. The closest margins were:

| Row | Bound | Worst | Case |
|---|---|---|---|
| shifter_close | at most 3 ns | 2.886 ns | ss, 85 C, vdda 3.0 V, vddl 1.08 V |
| break_before_make | at least 1 ns | 1.202 ns | ss, -20 C, vdda 3.3 V, vddl 1.08 V |
| switch_ron | at most 3 kOhm | 2.859 kOhm | ss, 85 C, vdda 3.0 V |
| regulator_dropout | at most 60 mV | 56.0 mV | ss, 85 C, vdda 3.0 V |
| regulator_phase_margin | at least 45 deg | 49.7 deg | ss, -20 C, vdda 3.6 V |
| regulator_current | at most 20 uA | 18.1 uA | ss, 27 C, bcs passives |
| phase_margin (buffer) | at least 55 deg | 66.3 deg | ss, 27 C, bcs passives |
| bias_startup | at most 10 % | 0.27 % | ff, 85 C, vdda 3.0 V |
| shifter device voltages | at most 3.3 V | 3.06 V | ss, 27 C, bcs passives |

The same target then ran the switches bench at ss, -20 C, vdda 3.6 V, vddl 1.08 V. The worst hv device voltages were 3.086 V (|VGS|, the sel_b driver of row 15), 3.089 V (|VGD|, the pull-up of column 0's shifter) and 3.105 V (|VDS|, the regulator's start-up pull-up), all within 3.3 V, and the worst switch |VGS| was 2.79 V. The enable rose 18.7 mV above vcore there, so that last call of `make crossings` exits non-zero, as the row does at fast_hot.

## References before vdda

`make refs-first` ran the supply_refs_first bench (the references up first, then vdda, then vddl) at typical and fast_hot on b8911c3. With vdda at 0 V Vref+ gave 234 uA at typical and 218 uA at fast_hot, with a peak of 285 uA and 300 uA as vdda came up, against the 100 uA bound of the power-up rows. The switch PMOS conduct from the ladder into their wells while vcore is down. Once both supplies were up the current fell to the ladder's 66 uA and 73 uA. The order stays outside the operating conditions.

## Crossings before the core rail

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

The tables above predate the core rail. On the redrawn level shifter, the crossing cases of signoff/crossings.toml were run once each on a bench rail (a source at the rail's value in place of the regulator, signoff sim of a scratch copy of the level shifter bench) before the shifter went into the core. The closest margins were the close delay at ss, 85 C with low supplies (2.86 ns against 3 ns) and the first break-before-make gap at ss, -20 C with vdda 3.6 V (1.19 ns against 1 ns), with ss and bcs passives next (1.20 ns). The other cases passed with a worst close of 2.43 ns, a worst first gap of 1.23 ns and at most 19.8 nA of idle current.

## Bench times before the core rail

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
