ovars_dac switch gate voltages through a full-scale step up and down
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
* Code edges at 150 ns (255 taken) and 250 ns (0 taken).
* The reset is let go through two flip-flops, so two start-up edges at 20 and 35 ns come
* ahead of the first code edge at 50 ns.
Vstart clk_start 0 PWL(0 0 19.75n 0 20.25n {vddl} 24.75n {vddl} 25.25n 0 34.75n 0 35.25n {vddl} 39.75n {vddl} 40.25n 0)
Vclk clk_src clk_start PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 10n 0 10.5n {vddl})
Rrst rst_src rst_n 100
Vcode code_src 0 PWL(0 0 100n 0 100.5n {vddl} 200n {vddl} 200.5n 0)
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

* TERMINALS AND GATES OF EVERY SWITCH
save vdda vrefn xdut.xcore.vtap
let k = 1
while k le 255
  save xdut.xcore.t$&k
  let k = k + 1
end
let k = 0
while k le 15
  save xdut.xcore.bus$&k xdut.xcore.rsel$&k xdut.xcore.rsel_b$&k xdut.xcore.csel$&k xdut.xcore.csel_b$&k
  let k = k + 1
end

tran 0.1n 320n
wrdata switches.dat all
.endc
.end
