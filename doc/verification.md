# Verification runs

These are the records of single runs behind the README's figures. Each names its commit, its command and what it ran. The front page quotes only the clean-clone CI run.

## Clean-clone CI runs at 6430ad0 and 6810b7c

`.ci/run` ran in a fresh clone of commit 6810b7c in a new folder with an empty HOME on 2026-12-25, and exited 0 after 15 min 15 s on 8 cores. scripts/bench_times.py printed, for each bench, the number of runs, the sum of their wall-clock times, the slowest run and when the bench's first run started:

| Bench | Runs | Sum | Slowest | Corner of the slowest |
|---|---|---|---|---|
| mid | 60 | 17.6 min | 0.4 min | slow_cold, one sample |
| walk | 3 | 15.3 min | 5.3 min | fast_hot |
| supply_order | 3 | 9.1 min | 3.1 min | slow_cold |
| step | 3 | 7.9 min | 2.7 min | slow_cold |
| level_shifter | 9 | 6.5 min | 0.8 min | slow_cold, vdda 3.0 V |
| switches | 1 | 5.6 min | 5.6 min | fast_hot |
| model | 30 | 4.3 min | 0.2 min | typical, one sample |
| noise | 3 | 3.8 min | 1.5 min | typical |
| agreement | 1 | 3.0 min | 3.0 min | typical |
| regulator_steps | 3 | 1.2 min | 0.4 min | typical |
| flow | 1 | 0.9 min | 0.9 min | no corner |
| regulator, regulator_vdda_first, startup, loop, tgate, logic | 19 | 1.5 min | 0.2 min | |

The 136 sign-off runs took 77.0 min together. The fault reruns (double_shunt 3.6 min over 30 runs, regulator_divider 0.4 min, miller_cap_tenth 0.1 min, swap_row_outputs under 0.1 min) and the matrix configuration (2.2 min over 33 runs) bring all 206 runs to 83.4 min, against 206 min of deck runs at 67ddf81 and 221 min at b8911c3. Nothing was dropped. The saving comes from KLU in mid, walk, step, switches and supply_order, from the step's code edges at 50 and 250 ns behind the walk's start-up edges, and from a single operating point in the noise bench. Before each change went in, the old and new decks ran side by side in two copies of one tree with the same circuits (signoff sim, one corner each), and every figure agreed to its printed digits. For example, error_lsb of mid agreed to 1e-6 LSB on six samples, the step settled in 38.478 and 36.899 ns in both, and the walk's 22 codes agreed to 1 uV. A start now counts from the creation of a run's log, because signoff can write a deck before a core is free for it.

The run at 6430ad0, the commit before, took 15 min 59 s with 88.3 min over all 206 runs. Its rows gave the same figures except regulator_vdda_first, whose load was then 220 kOhm (3.152 V at fast_hot against 3.219 V with 100 kOhm).

## Crossings on the core rail

`make crossings` ran on the circuits of 6430ad0 on 2026-12-25, with the regulator_vdda_first bench already on its 100 kOhm load (signoff sim of signoff/crossings.toml). The tgate, level_shifter, loop, startup, regulator, regulator_steps and regulator_vdda_first benches met every row at all eight crossing cases, with each block fed from the regulator. The closest margins were:

| Row | Bound | Worst | Case |
|---|---|---|---|
| shifter_close | at most 3 ns | 2.876 ns | ss, 85 C, vdda 3.0 V, vddl 1.08 V |
| break_before_make | at least 1 ns | 1.19 ns | ss, -20 C, vdda 3.3 V, vddl 1.08 V |
| switch_ron | at most 3 kOhm | 2.855 kOhm | ss, 85 C, vdda 3.0 V |
| phase_margin (buffer) | at least 55 deg | 66.3 deg | ss, 27 C, bcs passives |
| bias_startup | at most 10 % | 0.24 % | ss, -20 C, vdda 3.6 V |
| shifter device voltages | at most 3.3 V | 3.127 V | ss, -20 C, vdda 3.3 V, vddl 1.08 V |
| regulator_dropout | at most 60 mV | 55.2 mV | ss, 85 C, vdda 3.0 V |
| regulator_current | at most 20 uA | 18.3 uA | ss, 27 C, bcs passives |
| regulator_phase_margin, vdda 3.1, 3.3 and 3.6 V | at least 45 deg | 50.0 deg | ss, 27 C, bcs passives |
| regulator_exit | at least 2.9 V | 2.948 V | ff, 27 C, wcs passives |
| regulator_exit_dropout | at least 2.84 V | 2.888 V | ss, 85 C, vdda 3.0 V |
| sink_push | at most 3.05 V | 3.040 V | ss, 85 C, vdda 3.0 V |
| regulator_wake_alone | at most 3.05 V | 3.035 V | ss, 85 C, vdda 3.0 V |
| sink_phase_margin | at least 45 deg | 83.2 deg | ss, 27 C, bcs passives |
| regulator_vdda_first | at most 3.3 V | 3.227 V | ss, -20 C, vdda 3.6 V (xout_n, with xclamp the same) |

The regulator bench now takes the loop at vdda 3.1, 3.3 and 3.6 V. The record of b8911c3 gave 49.7 deg at ss, -20 C, vdda 3.6 V, but that bench had set vdda to 3.3 V itself, so the loop at 3.6 V was never taken there. In this run the case gave 51.1 deg at vdda 3.6 V and 0.3 mA, and 51.7 deg at 0.66 mA. In the vdda-first transient of that case vcore peaked at 3.021 V after the references rose, against 3.19 V before the sink change.

The same target then ran the switches bench at ss, -20 C, vdda 3.6 V, vddl 1.08 V. The worst hv device voltages over 1,094 devices were 3.084 V (|VGS|, the sel_b driver of row 15), 3.088 V (|VGD|, the pull-up of column 0's shifter) and 3.105 V (|VDS|, the regulator's start-up pull-up), all within 3.3 V, and the worst switch |VGS| was 2.79 V. The enable rose 18.6 mV above vcore there, so that last call of `make crossings` exits non-zero, as the row does at fast_hot.

## Smaller decoupling on vcore

The regulator's decoupling (xdecap, 1320u/10u, 13,200 um2, about 62 pF) is most of its area. On 2026-12-25 the step bench ran in plain copies of the tree in which only xdecap was changed (signoff sim, one corner each, with the regulator's wake input in place but before the last change to the sink compensation, and the step deck of 6430ad0). Each cell gives the droop and what is left 50 ns after the edge:

| xdecap | Area | About | fast_hot | typical | slow_cold |
|---|---|---|---|---|---|
| 1320u/10u | 13,200 um2 | 62 pF | 80.7 mV, 24.5 mV | 77.9 mV, 25.5 mV | 60.4 mV, 5.3 mV |
| 880u/10u | 8,800 um2 | 41 pF | 91.1 mV, 21.2 mV | 87.7 mV, 23.2 mV | 66.2 mV, 5.1 mV |
| 720u/10u | 7,200 um2 | 34 pF | 97.5 mV, 19.3 mV | 93.7 mV, 21.5 mV | not run |
| 660u/10u | 6,600 um2 | 31 pF | 100.5 mV, 19.3 mV | 96.6 mV, 20.7 mV | not run |

The droop grows slowly as the capacitor shrinks, because the pass device answers a dip through xpass_c within nanoseconds. The rail_droop row (at most 100 mV) is reached near 670u/10u at fast_hot, and 880u/10u keeps 8.9 mV of margin while saving 4,400 um2. Earlier runs of the same sizes on older versions of the regulator and of the step deck agreed within about 1 mV. The capacitor also sets the exit and push transients of the regulator_steps bench, which this study did not rerun, so the product keeps 1320u/10u until the regulator is drawn.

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
