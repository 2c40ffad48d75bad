# Ovars datasheet

*Written by scripts/datasheet.py from the clean-clone CI run at 6810b7c on 2026-12-25. Edit the script, not this file.*

Ovars is an 8-bit voltage DAC hard IP on IHP SG13G2. A code taken on the rising edge of clk selects one of 256 taps of an X-Y addressed Kelvin divider between Vref- and Vref+, and a two-stage Miller buffer drives the tap voltage into 2 pF. With the bench references of 0.3 V and 1.3 V the LSB is 3.90625 mV, and a full-scale step settles to half an LSB in less than 80 ns, so the DAC updates at 10 MS/s.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | input | 1.2 V | update clock, 10 MHz, code taken on the rising edge |
| rst_n | input | 1.2 V | reset, active low, asserted at once and released on the second clk edge; forces code 0 |
| d0 .. d7 | input | 1.2 V | code, d7 is the MSB |
| vrefp, vrefn | input | 1.3 V, 0.3 V | divider ends |
| out | output | vrefn to vrefp | buffered output, 2 pF load |
| vdda | supply | 3.0 to 3.6 V | feeds the on-chip regulator, whose rail vcore (2.9 to 3.05 V) runs the buffer, bias, level shifters and switch enables |
| vddl | supply | 1.08 to 1.32 V | logic and level shifter inputs |
| vss | ground | 0 V | one ground for both domains |

## Operation

The output for code k is out = vrefn + k (vrefp - vrefn) / 256. After rst_n is released, the first code is taken on the third rising clk edge, because the reset is released through two flip-flops.

Every analog block runs from vcore, a rail of 2.9 to 3.05 V that an on-chip regulator makes from vdda with vrefp as its reference (vcore is about 2.3 times vrefp). No device behind the rail sees more than vcore, and at vdda of 3.0 V the regulator runs in dropout, about 50 mV below vdda. While vrefp is low, vcore holds a floor of about 0.6 V.

Power up in this order: vdda, rising from 0 V in 1 us or longer, with the references together with it or after it, and vddl at any time after vdda. Every switch enable stays open while vddl is at 0 V, and raising vddl with rst_n low selects code 0. The references must not be applied while vdda is at 0 V, because the switch PMOS then conduct and draw current from Vref+ through their wells. Power down in the reverse order: the references go down with or before vdda.

| Condition | Min | Typical | Max |
|---|---|---|---|
| vdda | 3.0 V | 3.3 V | 3.6 V |
| vdda rise time from 0 V | 1 us | | |
| vddl | 1.08 V | 1.2 V | 1.32 V |
| temperature | -20 C | 27 C | 85 C |
| load | | 2 pF | |
| clk | | 10 MHz | |

## Figures

Min and max are taken over the typical, slow_cold (ss, 3.0 V, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 1.32 V, 85 C, bcs passives) corners and over the sweeps and samples of each row. The source column says what was simulated. "schematic with extracted matrix" means every block from its schematic except the matrix, which comes from the extraction of its drawn layout. Figures with samples come from a fixed-seed mismatch run. Rows marked "project" are design budgets, not limits of the specification, and "stretch" rows gate nothing.

| Row | Limit | Min | Typical | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| Whole DAC with its logic: worst endpoint-fit error over the code walk, typical | at most 1 | 0.0512 | 0.0512 | 0.0512 | LSB | schematic with extracted matrix | met |
| Whole DAC with its logic: worst endpoint-fit error over the code walk | at most 1 | 0.0176 | 0.0512 | 0.0559 | LSB | schematic with extracted matrix | met |
| Full-scale step 0 to 255 settles within 1.95 mV after the code edge | at most 80 | 32.81 | 38.48 | 49.51 | ns | schematic with extracted matrix | met |
| Full-scale step 255 to 0 settles within 1.95 mV after the code edge | at most 80 | 25.87 | 36.89 | 47.26 | ns | schematic with extracted matrix | met |
| settle rise (stretch) | at most 50 | 32.81 | 38.48 | 49.51 | ns | schematic with extracted matrix | met |
| settle fall (stretch) | at most 50 | 25.87 | 36.89 | 47.26 | ns | schematic with extracted matrix | met |
| Buffer phase margin with the 2 pF load | at least 55 | 65.21 | 70.08 to 70.24 | 74.39 | deg | schematic | met |
| Bias current error 2 us after the end of a 1 us supply ramp | at most 10 | 0.01046 | 0.2007 | 0.2007 | % | schematic | met |
| Peak \|DNL\|, model with unit mismatch from the matrix | at most 0.5 | 0.0215 | 0.0216 to 0.03 | 0.03 | LSB | model | met |
| Peak endpoint-fit \|INL\|, model with unit mismatch from the matrix | at most 1 | 0.0818 | 0.0819 to 0.158 | 0.158 | LSB | model | met |
| Untrimmed error at code 128, 3 sigma | at least -4, at most 4 | -1.197 | -1.082 to 0.7087 | 0.7367 | LSB | schematic with extracted matrix | met |
| midcode error (stretch) | at least -2.5, at most 2.5 | -1.197 | -1.082 to 0.7087 | 0.7367 | LSB | schematic with extracted matrix | met |
| Output noise at code 128, 1 Hz to 1 MHz, rms | at most 100 | 23.96 | 26.19 | 29.04 | uV | schematic with extracted matrix | met |
| Both supplies plus 1.3 V times the current from Vref+, codes at 10 MS/s | at most 2.4 | 1.761 | 1.761 | 1.761 | mW | schematic with extracted matrix | met |
| Full-scale settling time, model against transistors | at most 10 | 5.73 | 5.73 | 5.73 | % | model against schematic with extracted matrix | met |
| Reset test and all 256 codes against the model, in Icarus | at most 0 | 0 | 0 | 0 |  | RTL and gate netlist in Icarus | met |
| Codes checked by the logic bench | at least 256 | 256 | 256 | 256 |  | RTL and gate netlist in Icarus | met |
| Worst setup slack at the slow and fast corners with 5 % derate | at least 0 | 0.4025 | 0.4025 | 0.4025 | ns | OpenROAD flow, slow and fast | met |
| Worst hold slack at the slow and fast corners with 5 % derate | at least 0 | 0.1253 | 0.1253 | 0.1253 | ns | OpenROAD flow, slow and fast | met |
| Violations left by the router | at most 0 | 0 | 0 | 0 |  | OpenROAD flow, slow and fast | met |
| buffer phase margin at the design target, output at 0.3, 0.8 and 1.3 V (project) | at least 65 | 65.21 | 70.08 to 70.24 | 74.39 | deg | schematic | met |
| buffer unity-gain bandwidth with 2 pF (project) | at least 25 | 36.28 | 39.75 to 42.28 | 46.52 | MHz | schematic | met |
| buffer DC gain from 0.3 to 1.3 V (project) | at least 70 | 70.4 | 74.7 to 83.36 | 84.5 | dB | schematic | met |
| least Vds minus Vdsat over the buffer devices at each output level (project) | at least 50 | 123.5 | 154.1 to 522.9 | 609.1 | mV | schematic | met |
| least output NMOS current during the full-scale steps (project) | at least 10 | 32.29 | 48.1 | 74.19 | uA | schematic with extracted matrix | met |
| running bias current of one mirror unit (project) | at least 6.5, at most 15.5 | 7.352 | 9.892 | 13.79 | uA | schematic | met |
| start-up injector current in the running state (project) | at most 10 | 3.15e-08 | 1.238e-05 | 0.002173 | nA | schematic | met |
| bias block current from vdda (project) | at most 60 | 14.62 | 19.65 | 27.4 | uA | schematic | met |
| switch on-resistance at a 0.3, 0.8 and 1.3 V tap, also at both ends of the temperature range (project) | at most 3 | 0.5871 | 0.635 to 2.355 | 2.853 | kOhm | schematic | met |
| an enable opens at least 1 ns before the next one starts to close (project) | at least 1 | 1.294 | 1.294 to 1.304 | 1.415 | ns | schematic | met |
| the same gap to the later output of each edge (project) | at least 1 | 1.465 | 1.478 to 1.495 | 1.654 | ns | schematic | met |
| level shifter close delay into 16 switch gates and wire (project) | at most 3 | 2.282 | 2.282 to 2.298 | 2.723 | ns | schematic | met |
| level shifter open delay into 16 switch gates and wire (project) | at most 3 | 0.638 | 0.802 to 0.802 | 1.243 | ns | schematic | met |
| level shifter current in either settled state, from a transient (project) | at most 100 | 0.2072 | 1.224 to 4.693 | 24.7 | nA | schematic | met |
| sel after vdda comes up with vddl at 0 V (project) | at most 0.3 | 1.339e-09 | 1.522e-08 to 5.158e-08 | 1.316e-07 | V | schematic | met |
| sel_b after vdda comes up with vddl at 0 V (project) | at least 2.7 | 2.897 | 2.917 to 2.997 | 3.021 | V | schematic | met |
| worst hv \|VGS\| in the level shifter (project) | at most 3.3 | 3.033 | 3.033 to 3.103 | 3.12 | V | schematic | met |
| worst hv \|VGD\| in the level shifter (project) | at most 3.3 | 3.036 | 3.036 to 3.106 | 3.122 | V | schematic | met |
| worst hv \|VDS\| in the level shifter (project) | at most 3.3 | 3.033 | 3.033 to 3.103 | 3.12 | V | schematic | met |
| no enable is closed while vdda is up and vddl is still 0 V (project) | at most 0 | 0 | 0 | 0 |  | schematic with extracted matrix | met |
| exactly one row and one column enable closed once vddl is up with reset asserted (project) | at least 2, at most 2 | 2 | 2 | 2 |  | schematic with extracted matrix | met |
| peak current from Vref+ through the power-up sequence (project) | at most 100 | 61.98 | 67.81 | 74.42 | uA | schematic with extracted matrix | met |
| worst transient \|VGS\| or \|VGD\| of any row or column switch through a full-scale step up and down (project) | at most 3.3 | 2.827 |  | 2.827 | V | schematic with extracted matrix | met |
| highest rise of any enable line above vcore, the rail of the level shifters, through the same steps (project) | at most 0 | 16.38 |  | 16.38 | mV | schematic with extracted matrix | missed, listed as pending |
| at most one row enable closed at any time while vrefp comes up after vdda and vddl (project) | at most 1 | 1 | 1 | 1 |  | schematic with extracted matrix | met |
| at most one column enable closed at any time while vrefp comes up after vdda and vddl (project) | at most 1 | 1 | 1 | 1 |  | schematic with extracted matrix | met |
| exactly one row and one column enable closed once vrefp is up after the supplies (project) | at least 2, at most 2 | 2 | 2 | 2 |  | schematic with extracted matrix | met |
| peak current from Vref+ while it comes up after vdda and vddl (project) | at most 100 | 61.51 | 66.98 | 73.46 | uA | schematic with extracted matrix | met |
| worst \|VGS\|, \|VGD\| or \|VDS\| of any regulator device while vdda is held up with the references at 0 V (project) | at most 3.3 | 2.659 | 2.847 | 3.083 | V | schematic with extracted matrix | met |
| lowest vcore for vdda 3.1 to 3.6 V and core loads from 0 to 0.66 mA (project) | at least 2.9 | 2.964 | 2.965 | 2.966 | V | schematic | met |
| highest vcore for vdda 3.1 to 3.6 V and core loads from 0 to 0.66 mA (project) | at most 3.05 | 2.968 | 2.969 | 2.97 | V | schematic | met |
| vdda less vcore at vdda 3.0 V with 0.6 mA (project) | at most 60 | 43.95 | 45.18 | 47.49 | mV | schematic | met |
| the regulator's own current from vdda, divider and bias included (project) | at most 20 | 13.65 | 16.03 | 19.62 | uA | schematic | met |
| least loop phase margin of the regulator at vdda 3.1, 3.3 and 3.6 V, from no load to full load (project) | at least 45 | 50.9 | 52.99 | 54.22 | deg | schematic | met |
| DC gain of the regulator's error amplifier (project) | at least 30 | 49.09 | 50.62 | 50.62 | dB | schematic | met |
| worst \|VGS\|, \|VGD\| or \|VDS\| of any regulator device with vdda up and vrefp at 0 V (project) | at most 3.3 | 3.088 | 3.178 | 3.245 | V | schematic | met |
| lowest vcore while the core current rises from 10 uA to 0.55 mA in 0.5 us (power-down exit), vdda 3.3 and 3.6 V (project) | at least 2.9 | 2.958 | 2.967 | 2.967 | V | schematic | met |
| lowest vcore through the power-down exit at vdda 3.0 V, 2.9 V less the 60 mV dropout (project) | at least 2.84 | 2.893 | 2.9 | 2.9 | V | schematic | met |
| highest vcore while the core current falls from 0.55 mA to 10 uA over 2 us (power-down entry), vdda 3.0 to 3.6 V (project) | at most 3.05 | 3.025 | 3.026 | 3.026 | V | schematic | met |
| highest vcore after a wake edge whose core current never comes (load held at 10 uA), vdda 3.0 to 3.6 V (project) | at most 3.05 | 3.028 | 3.03 | 3.032 | V | schematic | met |
| highest vcore with 0.5 mA pushed into vcore from no load within 1 us, vdda 3.0 to 3.6 V (project) | at most 3.05 | 3.031 | 3.035 | 3.04 | V | schematic | met |
| least phase margin of the sink loop with 0.1 and 0.5 mA pushed into vcore, pass device off and on, vdda 3.3 and 3.6 V (project) | at least 45 | 82.12 | 85.47 | 88.62 | deg | schematic | met |
| vcore with 0.5 mA pushed into vcore at DC, vdda 3.6 V (project) | at most 3.05 | 3.021 | 3.021 | 3.022 | V | schematic | met |
| worst \|VGS\|, \|VGD\| or \|VDS\| of any regulator device while vdda comes up in 1 us with the references at 0 V and the references follow 6 us later (project) | at most 3.3 | 2.996 | 3.021 | 3.219 | V | schematic | met |
| droop of vcore at a full-scale code change (project) | at most 100 | 60.35 | 77.93 | 80.73 | mV | schematic with extracted matrix | met |
| what is left of the vcore droop 50 ns after the code edge (project) | at most 10 | 5.276 | 25.48 | 25.48 | mV | schematic with extracted matrix | missed, listed as pending |
| deepest dip of any level shifter node below vss (project) | at most 200 | 69.73 | 69.73 to 69.91 | 88.8 | mV | schematic | met |
| highest rise of any level shifter node above vcore (project) | at most 200 | 99.81 | 111.2 to 111.6 | 129.7 | mV | schematic | met |
| worst \|VGS\| of every hv device of ovars_dac through a full-scale step up and down (project) | at most 3.3 | 3.114 |  | 3.114 | V | schematic with extracted matrix | met |
| worst \|VGD\| of every hv device of ovars_dac through a full-scale step up and down (project) | at most 3.3 | 3.12 |  | 3.12 | V | schematic with extracted matrix | met |
| worst \|VDS\| of every hv device of ovars_dac through a full-scale step up and down (project) | at most 3.3 | 3.114 |  | 3.114 | V | schematic with extracted matrix | met |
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
