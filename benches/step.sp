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
* Code edges at 50 ns (255 taken) and 250 ns (0 taken), each code held 200 ns. The reset is let
* go through two flip-flops, so two start-up edges at 20 and 35 ns come ahead of the first code
* edge.
Vstart clk_start 0 PWL(0 0 19.75n 0 20.25n {vddl} 24.75n {vddl} 25.25n 0 34.75n 0 35.25n {vddl} 39.75n {vddl} 40.25n 0)
Vclk clk_src clk_start PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 10n 0 10.5n {vddl})
Rrst rst_src rst_n 100
Vcode code_src 0 PWL(0 0 0.5n {vddl} 200n {vddl} 200.5n 0)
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

* SOLVER
* KLU factors the whole DAC with its extracted matrix about twice as fast as the default solver.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk out xdut.xcore.vcore @n.xdut.xcore.xbuf.xdriver.nsg13_hv_nmos[ids]
* ngspice caps the time step at the print step unless a largest step is given. 0.2 ns gives the
* same settling times as 0.1 ns within 0.02 ns, in two thirds of the run time.
tran 0.1n 455n 0 0.2n
wrdata step.dat v(clk) v(out)

* OUTPUT STAGE CURRENT
* The least drain current of the output NMOS while the buffer slews both ways
meas tran output_stage_min min @n.xdut.xcore.xbuf.xdriver.nsg13_hv_nmos[ids] from=40n to=450n
let output_stage_min_ua = output_stage_min * 1e6
echo "output_stage_min_ua = $&output_stage_min_ua"

* CORE RAIL AT THE CODE EDGES
* droop below the level just before each edge, and what is left of it 50 ns after the edge
set measures = ( rail_before_rise rail_low_rise rail_after_rise rail_before_fall rail_low_fall rail_after_fall )
foreach name $measures
  let $name = -1e30
end
meas tran rail_before_rise find v(xdut.xcore.vcore) at=49n
meas tran rail_low_rise min v(xdut.xcore.vcore) from=49n to=100n
meas tran rail_after_rise find v(xdut.xcore.vcore) at=100n
meas tran rail_before_fall find v(xdut.xcore.vcore) at=249n
meas tran rail_low_fall min v(xdut.xcore.vcore) from=249n to=300n
meas tran rail_after_fall find v(xdut.xcore.vcore) at=300n
foreach name $measures
  if $name lt -1e20
    echo "ERROR: measure $name failed"
    quit 1
  end
end
let droop_rise = rail_before_rise - rail_low_rise
let droop_fall = rail_before_fall - rail_low_fall
let left_rise = abs(rail_after_rise - rail_before_rise)
let left_fall = abs(rail_after_fall - rail_before_fall)
let vcore_droop_mv = 1e3 * ((droop_rise gt droop_fall) * droop_rise + (droop_rise le droop_fall) * droop_fall)
let vcore_recovery_mv = 1e3 * ((left_rise gt left_fall) * left_rise + (left_rise le left_fall) * left_fall)
let vcore_lowest_v = (rail_low_rise lt rail_low_fall) * rail_low_rise + (rail_low_rise ge rail_low_fall) * rail_low_fall
echo "vcore_droop_mv = $&vcore_droop_mv"
echo "vcore_recovery_mv = $&vcore_recovery_mv"
echo "vcore_lowest_v = $&vcore_lowest_v"
.endc
.end
