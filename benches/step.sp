ovars_dac full-scale step 0 to 255 to 0 at 10 MS/s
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
* Code edges at 350 ns (255 taken) and 650 ns (0 taken). Each code is held 300 ns.
Vclk clk_src 0 PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 20n 0 20.5n {vddl})
Rrst rst_src rst_n 100
Vcode code_src 0 PWL(0 0 300n 0 300.5n {vddl} 600n {vddl} 600.5n 0)
Rd0 code_src d0 100
Rd1 code_src d1 100
Rd2 code_src d2 100
Rd3 code_src d3 100
Rd4 code_src d4 100
Rd5 code_src d5 100
Rd6 code_src d6 100
Rd7 code_src d7 100

Xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn out vdda vddl 0 ovars_dac
Cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk out @n.xdut.xcore.xbuf.xdriver.nsg13_hv_nmos[ids]
* ngspice caps the time step at the print step unless a largest step is given. 0.2 ns gives the
* same settling times as 0.1 ns within 0.02 ns, in two thirds of the run time.
tran 0.1n 955n 0 0.2n
wrdata step.dat v(clk) v(out)

* OUTPUT STAGE CURRENT
* The least drain current of the output NMOS while the buffer slews both ways
meas tran output_stage_min min @n.xdut.xcore.xbuf.xdriver.nsg13_hv_nmos[ids] from=340n to=950n
let output_stage_min_ua = output_stage_min * 1e6
echo "output_stage_min_ua = $&output_stage_min_ua"
.endc
.end
