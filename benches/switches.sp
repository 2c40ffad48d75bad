ovars_dac switch gate voltages and hv device voltages through a full-scale step up and down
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
* Code edges at 50 ns (255 taken) and 150 ns (0 taken).
* The reset is let go through two flip-flops, so two start-up edges at 20 and 35 ns come
* ahead of the first code edge at 50 ns.
Vstart clk_start 0 PWL(0 0 19.75n 0 20.25n {vddl} 24.75n {vddl} 25.25n 0 34.75n 0 35.25n {vddl} 39.75n {vddl} 40.25n 0)
Vclk clk_src clk_start PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 10n 0 10.5n {vddl})
Rrst rst_src rst_n 100
Vcode code_src 0 PWL(0 0 0.5n {vddl} 100n {vddl} 100.5n 0)
Rd0 code_src d0 100
Rd1 code_src d1 100
Rd2 code_src d2 100
Rd3 code_src d3 100
Rd4 code_src d4 100
Rd5 code_src d5 100
Rd6 code_src d6 100
Rd7 code_src d7 100

* FINE STEP AFTER EACH CODE EDGE
* The enable kicks last about 50 ps, so the step is held to 10 ps for 6 ns around each code edge and
* left at 0.2 ns elsewhere. ngspice lands a time point on every corner of a source, and these two
* sources have a corner every 10 ps from 49.5 to 55.5 ns and from 149.5 to 155.5 ns. Each corner
* also cuts the next step to 1 ps, so a window takes about 2,400 steps.
Vfine_up fine_up 0 PULSE(0 1 49.5n 10p 10p 10p 40p 150)
Rfine_up fine_up 0 1k
Vfine_down fine_down 0 PULSE(0 1 149.5n 10p 10p 10p 40p 150)
Rfine_down fine_down 0 1k

Xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn out vdda vddl 0 ovars_dac
Cload out 0 2p

* SOLVER
* KLU factors the whole DAC with its extracted matrix about twice as fast as the default solver.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Twelve digits keep steps of under a femtosecond apart in the time column.
set numdgt=12

* EVERY HV DEVICE OF THE EXPANDED NETLIST
* A save made inside a sourced script is dropped, so the script only sets the list hv_nodes and
* the save is made here. listing warns for every model card that it cuts at 4 kB, and no device
* card is that long.
listing e > switches.lis
shell env PYTHONPATH=$ROOT python3 -m ovarsmeas.devices nodes switches.lis hv_nodes.cir
source hv_nodes.cir
save out $hv_nodes

* TERMINALS AND GATES OF EVERY SWITCH
save vdda vrefn xdut.xcore.vcore xdut.xcore.vtap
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

tran 0.1n 220n 0 0.2n
wrdata switches.dat all
.endc
.end
