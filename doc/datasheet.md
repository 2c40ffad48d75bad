# Ovars datasheet

*Written by scripts/datasheet.py from the clean-clone CI run of .ci/run at commit 5615401 on 2026-12-24 (signoff run of signoff/ovars.toml and signoff/ovars_matrix.toml). Edit the script, not this file.*

Ovars is an 8-bit voltage DAC hard IP on IHP SG13G2. A code taken on the rising edge of clk selects one of 256 taps of an X-Y addressed Kelvin divider between Vref- and Vref+, and a two-stage Miller buffer drives the tap voltage into 2 pF. With the bench references of 0.3 V and 1.3 V the LSB is 3.90625 mV, and a full-scale step settles to half an LSB in less than 80 ns, so the DAC updates at 10 MS/s.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | input | 1.2 V | update clock, 10 MHz, code taken on the rising edge |
| rst_n | input | 1.2 V | reset, active low, asserted at once and released on the second clk edge; forces code 0 |
| d0 .. d7 | input | 1.2 V | code, d7 is the MSB |
| vrefp, vrefn | input | 1.3 V, 0.3 V | divider ends |
| out | output | vrefn to vrefp | buffered output, 2 pF load |
| vdda | supply | 3.0 to 3.6 V | buffer, bias, level shifters, switch enables |
| vddl | supply | 1.08 to 1.32 V | logic and level shifter inputs |
| vss | ground | 0 V | one ground for both domains |

## Operation

The output for code k is out = vrefn + k (vrefp - vrefn) / 256. After rst_n is released, the first code is taken on the third rising clk edge, because the reset is released through two flip-flops. Bring vdda up first: every switch enable stays open while vddl is at 0 V. Then raise vddl with rst_n low, which selects code 0.

| Condition | Min | Typical | Max |
|---|---|---|---|
| vdda | 3.0 V | 3.3 V | 3.6 V |
| vddl | 1.08 V | 1.2 V | 1.32 V |
| temperature | -20 C | 27 C | 85 C |
| load | | 2 pF | |
| clk | | 10 MHz | |

## Figures

Min and max are taken over the typical, slow_cold (ss, 3.0 V, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 1.32 V, 85 C, bcs passives) corners and over the sweeps and samples of each row. The source column says what was simulated. "schematic with extracted matrix" means every block from its schematic except the matrix, which comes from the extraction of its drawn layout. Figures with samples come from a fixed-seed mismatch run. Rows marked "project" are design budgets, not limits of the specification, and "stretch" rows gate nothing.

| Row | Limit | Min | Typical | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| Whole DAC with its logic: worst endpoint-fit error over the code walk, typical | at most 1 | 0.0161 | 0.0161 | 0.0161 | LSB | schematic with extracted matrix | met |
| Whole DAC with its logic: worst endpoint-fit error over the code walk | at most 1 | 0.0161 | 0.0161 | 0.0273 | LSB | schematic with extracted matrix | met |
| Full-scale step 0 to 255 settles within 1.95 mV after the code edge | at most 80 | 31.78 | 38.22 | 49.51 | ns | schematic with extracted matrix | met |
| Full-scale step 255 to 0 settles within 1.95 mV after the code edge | at most 80 | 25.57 | 36.74 | 46.78 | ns | schematic with extracted matrix | met |
| settle rise (stretch) | at most 50 | 31.78 | 38.22 | 49.51 | ns | schematic with extracted matrix | met |
| settle fall (stretch) | at most 50 | 25.57 | 36.74 | 46.78 | ns | schematic with extracted matrix | met |
| Buffer phase margin with the 2 pF load | at least 55 | 65.21 | 70.04 to 70.23 | 74.38 | deg | schematic | met |
| Bias current error 2 us after the end of a 1 us supply ramp | at most 10 | 7.282e-05 | 0.0002259 | 0.0004926 | % | schematic | met |
| Peak \|DNL\|, model with unit mismatch from the matrix | at most 0.5 | 0.0215 | 0.0216 to 0.03 | 0.03 | LSB | model | met |
| Peak endpoint-fit \|INL\|, model with unit mismatch from the matrix | at most 1 | 0.0818 | 0.0819 to 0.158 | 0.158 | LSB | model | met |
| Untrimmed error at code 128, 3 sigma | at least -4, at most 4 | -1.358 | -1.193 to 0.7909 | 0.8491 | LSB | schematic with extracted matrix | met |
| midcode error (stretch) | at least -2.5, at most 2.5 | -1.358 | -1.193 to 0.7909 | 0.8491 | LSB | schematic with extracted matrix | met |
| Output noise at code 128, 1 Hz to 1 MHz, rms | at most 100 | 23.95 | 26.07 | 28.84 | uV | schematic with extracted matrix | met |
| Both supplies plus 1.3 V times the current from Vref+, codes at 10 MS/s | at most 2.4 | 1.719 | 1.719 | 1.719 | mW | schematic with extracted matrix | met |
| Full-scale settling time, model against transistors | at most 10 | 5.06 | 5.06 | 5.06 | % | model against schematic with extracted matrix | met |
| Reset test and all 256 codes against the model, in Icarus | at most 0 | 0 | 0 | 0 |  | RTL and gate netlist in Icarus | met |
| Codes checked by the logic bench | at least 256 | 256 | 256 | 256 |  | RTL and gate netlist in Icarus | met |
| Worst setup slack at the slow and fast corners with 5 % derate | at least 0 | 0.4025 | 0.4025 | 0.4025 | ns | OpenROAD flow, slow and fast | met |
| Worst hold slack at the slow and fast corners with 5 % derate | at least 0 | 0.1253 | 0.1253 | 0.1253 | ns | OpenROAD flow, slow and fast | met |
| Violations left by the router | at most 0 | 0 | 0 | 0 |  | OpenROAD flow, slow and fast | met |
| buffer phase margin at the design target, output at 0.3, 0.8 and 1.3 V (project) | at least 65 | 65.21 | 70.04 to 70.23 | 74.38 | deg | schematic | met |
| buffer unity-gain bandwidth with 2 pF (project) | at least 25 | 36.34 | 40.15 to 42.79 | 47.35 | MHz | schematic | met |
| buffer DC gain from 0.3 to 1.3 V (project) | at least 70 | 70.16 | 74.61 to 83.37 | 84.5 | dB | schematic | met |
| least Vds minus Vdsat over the buffer devices at each output level (project) | at least 50 | 122.7 | 153.7 to 523.1 | 609.1 | mV | schematic | met |
| least output NMOS current during the full-scale steps (project) | at least 10 | 31.71 | 47.47 | 73.39 | uA | schematic with extracted matrix | met |
| running bias current of one mirror unit (project) | at least 6.5, at most 15.5 | 7.365 | 10.02 | 14.09 | uA | schematic | met |
| start-up injector current in the running state (project) | at most 10 | 3.241e-08 | 1.409e-05 | 0.002697 | nA | schematic | met |
| bias block current from vdda (project) | at most 60 | 14.64 | 19.88 | 27.9 | uA | schematic | met |
| switch on-resistance at a 0.3, 0.8 and 1.3 V tap, also at both ends of the temperature range (project) | at most 3 | 0.5012 | 0.5714 to 1.505 | 2.267 | kOhm | schematic | met |
| an enable opens at least 1 ns before the next one starts to close (project) | at least 1 | 1.374 | 1.462 to 1.489 | 1.615 | ns | schematic | met |
| the same gap to the later output of each edge (project) | at least 1 | 1.668 | 1.712 to 1.745 | 1.809 | ns | schematic | met |
| level shifter close delay into 16 switch gates and wire (project) | at most 3 | 2.121 | 2.277 to 2.318 | 2.637 | ns | schematic | met |
| level shifter open delay into 16 switch gates and wire (project) | at most 3 | 0.453 | 0.565 to 0.573 | 0.832 | ns | schematic | met |
| level shifter current in either settled state, from a transient (project) | at most 100 | 0.1507 | 0.2354 to 0.2665 | 8.858 | nA | schematic | met |
| sel after vdda comes up with vddl at 0 V (project) | at most 0.3 | 8.845e-12 | 1.578e-09 to 1.661e-09 | 6.125e-08 | V | schematic | met |
| sel_b after vdda comes up with vddl at 0 V (project) | at least 2.7 | 3 | 3 to 3.6 | 3.6 | V | schematic | met |
| worst hv \|VGS\| in the level shifter (project) | at most 3.3 | 3.19 | 3.251 to 3.845 | 3.88 | V | schematic | missed, listed as pending |
| worst hv \|VGD\| in the level shifter (project) | at most 3.3 | 3.219 | 3.25 to 3.844 | 3.879 | V | schematic | missed, listed as pending |
| worst hv \|VDS\| in the level shifter (project) | at most 3.3 | 3.128 | 3.148 to 3.748 | 3.748 | V | schematic | missed, listed as pending |
| no enable is closed while vdda is up and vddl is still 0 V (project) | at most 0 | 0 | 0 | 0 |  | schematic with extracted matrix | met |
| exactly one row and one column enable closed once vddl is up with reset asserted (project) | at least 2, at most 2 | 2 | 2 | 2 |  | schematic with extracted matrix | met |
| peak current from Vref+ through the power-up sequence (project) | at most 100 | 61.31 | 66.83 | 73.3 | uA | schematic with extracted matrix | met |
| worst transient \|VGS\| or \|VGD\| of any row or column switch through a full-scale step up and down (project) | at most 3.3 | 3.545 |  | 3.545 | V | schematic with extracted matrix | missed, listed as pending |
| highest rise of any enable line above vdda through the same steps (project) | at most 0 | 25.6 |  | 25.6 | mV | schematic with extracted matrix | missed, listed as pending |
| worst recovery slack of the asynchronous resets at the slow and fast corners with 5 % derate (project) | at least 0 | 49.47 | 49.47 | 49.47 | ns | OpenROAD flow, slow and fast | met |
| worst removal slack of the asynchronous resets at the slow and fast corners with 5 % derate (project) | at least 0 | 0.19 | 0.19 | 0.19 | ns | OpenROAD flow, slow and fast | met |

The drawn matrix, from the same run of the matrix configuration:

| Figure | Value | Source |
|---|---|---|
| area | 7941 um2 | layout |
| DRC, the kit's deck | no violation | layout |
| LVS | 272 devices and 258 ports match | layout |
| peak INL under a gradient across the strings, drawn order over plain order (project, at most 0.25) | 0.132 | layout |
| peak INL under a gradient along the strings (project, at most 0.05 LSB) | 0.01425 LSB | layout |

## Curves

![Full-scale step](datasheet_step.png)

![DNL and INL from the model](datasheet_linearity.png)

![Loop gain and phase](datasheet_loop.png)

![Bias start-up](datasheet_startup.png)

![Drawn matrix](ovars_matrix.png)

The matrix picture is written by scripts/plot_matrix.py from the GDS.
