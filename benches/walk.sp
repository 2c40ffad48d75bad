ovars_dac code walk of 22 codes at 10 MS/s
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
* Code k of the walk is applied at k x 100 ns and taken at the edge 50 ns later.
* The reset is let go through two flip-flops, so two start-up edges at 20 and 35 ns come
* ahead of the first code edge at 50 ns.
Vstart clk_start 0 PWL(0 0 19.75n 0 20.25n {vddl} 24.75n {vddl} 25.25n 0 34.75n 0 35.25n {vddl} 39.75n {vddl} 40.25n 0)
Vclk clk_src clk_start PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 10n 0 10.5n {vddl})
Rrst rst_src rst_n 100
Vd0 d0_src 0 PWL(0n 0 100n 0 100.5n {vddl} 200n {vddl} 200.5n 0 300n 0 300.5n {vddl} 400n {vddl} 400.5n 0 500n 0 500.5n {vddl} 600n {vddl} 600.5n 0 700n 0 700.5n {vddl} 800n {vddl} 800.5n 0 900n 0 900.5n {vddl} 1000n {vddl} 1000.5n 0 1100n 0 1100.5n {vddl} 1200n {vddl} 1200.5n 0 1300n 0 1300.5n {vddl} 1400n {vddl} 1400.5n 0 1500n 0 1500.5n {vddl} 1700n {vddl} 1700.5n 0 1800n 0 1800.5n {vddl} 1900n {vddl} 1900.5n 0 2000n 0 2000.5n {vddl} 2100n {vddl} 2100.5n 0)
Rd0 d0_src d0 100
Vd1 d1_src 0 PWL(0n 0 200n 0 200.5n {vddl} 400n {vddl} 400.5n 0 600n 0 600.5n {vddl} 800n {vddl} 800.5n 0 1000n 0 1000.5n {vddl} 1200n {vddl} 1200.5n 0 1400n 0 1400.5n {vddl} 1700n {vddl} 1700.5n 0 1800n 0 1800.5n {vddl} 1900n {vddl} 1900.5n 0 2000n 0 2000.5n {vddl} 2100n {vddl} 2100.5n 0)
Rd1 d1_src d1 100
Vd2 d2_src 0 PWL(0n 0 400n 0 400.5n {vddl} 800n {vddl} 800.5n 0 1200n 0 1200.5n {vddl} 1700n {vddl} 1700.5n 0 1800n 0 1800.5n {vddl} 1900n {vddl} 1900.5n 0 2000n 0 2000.5n {vddl} 2100n {vddl} 2100.5n 0)
Rd2 d2_src d2 100
Vd3 d3_src 0 PWL(0n 0 800n 0 800.5n {vddl} 1700n {vddl} 1700.5n 0 1800n 0 1800.5n {vddl} 1900n {vddl} 1900.5n 0 2000n 0 2000.5n {vddl} 2100n {vddl} 2100.5n 0)
Rd3 d3_src d3 100
Vd4 d4_src 0 PWL(0n 0 100n 0 100.5n {vddl} 200n {vddl} 200.5n 0 300n 0 300.5n {vddl} 400n {vddl} 400.5n 0 500n 0 500.5n {vddl} 600n {vddl} 600.5n 0 700n 0 700.5n {vddl} 800n {vddl} 800.5n 0 900n 0 900.5n {vddl} 1000n {vddl} 1000.5n 0 1100n 0 1100.5n {vddl} 1200n {vddl} 1200.5n 0 1300n 0 1300.5n {vddl} 1400n {vddl} 1400.5n 0 1500n 0 1500.5n {vddl} 1700n {vddl} 1700.5n 0 1800n 0 1800.5n {vddl} 1900n {vddl} 1900.5n 0 2000n 0 2000.5n {vddl} 2100n {vddl} 2100.5n 0)
Rd4 d4_src d4 100
Vd5 d5_src 0 PWL(0n 0 200n 0 200.5n {vddl} 400n {vddl} 400.5n 0 600n 0 600.5n {vddl} 800n {vddl} 800.5n 0 1000n 0 1000.5n {vddl} 1200n {vddl} 1200.5n 0 1400n 0 1400.5n {vddl} 1700n {vddl} 1700.5n 0 1800n 0 1800.5n {vddl} 1900n {vddl} 1900.5n 0 2000n 0 2000.5n {vddl} 2100n {vddl} 2100.5n 0)
Rd5 d5_src d5 100
Vd6 d6_src 0 PWL(0n 0 400n 0 400.5n {vddl} 800n {vddl} 800.5n 0 1200n 0 1200.5n {vddl} 1600n {vddl} 1600.5n 0 1700n 0 1700.5n {vddl} 1900n {vddl} 1900.5n 0 2100n 0 2100.5n {vddl})
Rd6 d6_src d6 100
Vd7 d7_src 0 PWL(0n 0 800n 0 800.5n {vddl} 1600n {vddl} 1600.5n 0 1900n 0 1900.5n {vddl})
Rd7 d7_src d7 100

Xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn out vdda vddl 0 ovars_dac
Cload out 0 2p

* SOLVER
* KLU factors the whole DAC with its extracted matrix about twice as fast as the default solver.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vdda vddl vdda#branch vddl#branch vrefp#branch
* ngspice caps the time step at the print step unless a largest step is given. The codes are
* judged on their settled values, so steps of up to 2 ns serve and leave at least two points in
* the 5 ns window that each code is judged on.
tran 0.1n 2250n 0 2n
wrdata walk.dat v(out)

* POWER
* Both supplies plus 1.3 V times the current drawn from Vref+, over the whole walk
let supply = -(v(vdda) * vdda#branch + v(vddl) * vddl#branch + 1.3 * vrefp#branch)
meas tran power_w avg supply from=50n to=2250n
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"
.endc
.end
