ovars_dac full 256-code ramp at 10 MS/s
.include $ROOT/circuits/ovars_logic.spice
.include $ROOT/circuits/ovars_row_select.spice
.include $ROOT/circuits/ovars_col_select.spice
.include $ROOT/circuits/ovars_core.spice
.include $ROOT/circuits/ovars_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrefp vrefp_src 0 1.3
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.3
Rrefn vrefn_src vrefn 10

* CLOCK, RESET AND CODE
* Code k is applied at k x 100 ns and taken at the edge 50 ns later, so each bit is a square
* wave of twice the period of the bit below it.
* The reset is let go through two flip-flops, so two start-up edges at 20 and 35 ns come
* ahead of the first code edge at 50 ns.
Vstart clk_start 0 PWL(0 0 19.75n 0 20.25n {vddl} 24.75n {vddl} 25.25n 0 34.75n 0 35.25n {vddl} 39.75n {vddl} 40.25n 0)
Vclk clk_src clk_start PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 10n 0 10.5n {vddl})
Rrst rst_src rst_n 100
Vd0 d0_src 0 PULSE(0 {vddl} 100n 0.5n 0.5n 99.5n 200n)
Vd1 d1_src 0 PULSE(0 {vddl} 200n 0.5n 0.5n 199.5n 400n)
Vd2 d2_src 0 PULSE(0 {vddl} 400n 0.5n 0.5n 399.5n 800n)
Vd3 d3_src 0 PULSE(0 {vddl} 800n 0.5n 0.5n 799.5n 1600n)
Vd4 d4_src 0 PULSE(0 {vddl} 1600n 0.5n 0.5n 1599.5n 3200n)
Vd5 d5_src 0 PULSE(0 {vddl} 3200n 0.5n 0.5n 3199.5n 6400n)
Vd6 d6_src 0 PULSE(0 {vddl} 6400n 0.5n 0.5n 6399.5n 12800n)
Vd7 d7_src 0 PULSE(0 {vddl} 12800n 0.5n 0.5n 12799.5n 25600n)
Rd0 d0_src d0 100
Rd1 d1_src d1 100
Rd2 d2_src d2 100
Rd3 d3_src d3 100
Rd4 d4_src d4 100
Rd5 d5_src d5 100
Rd6 d6_src d6 100
Rd7 d7_src d7 100

Xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn out vdda vddl 0 ovars_dac
Cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
* ngspice caps the time step at the print step unless a largest step is given. The codes are
* judged on their settled values, so steps of up to 2 ns serve and leave at least two points in
* the 5 ns window that each code is judged on.
tran 1n 25650n 0 2n
wrdata ramp.dat v(out)
.endc
.end
