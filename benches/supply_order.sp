ovars_dac power-up order: vdda first, then vddl with reset asserted, then the references again after both
.include $ROOT/circuits/ovars_logic.spice
.include $ROOT/circuits/ovars_row_select.spice
.include $ROOT/circuits/ovars_col_select.spice
.include $ROOT/circuits/ovars_core.spice
.include $ROOT/circuits/ovars_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
* The references first come up with vdda, as they would from a reference on the analog supply.
* At 4.2 us they go down with vdda and vddl held up, and from 5.2 us they come up again after
* both supplies.
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 2u 0 3u {vddl})
Vrefp vrefp_src 0 PWL(0 0 1u 1.3 4.2u 1.3 4.4u 0 5.2u 0 6.2u 1.3)
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 PWL(0 0 1u 0.3 4.2u 0.3 4.4u 0 5.2u 0 6.2u 0.3)
Rrefn vrefn_src vrefn 10

* CLOCK, RESET AND CODE
* Clock and code stay low. Reset follows vddl low and is released at 4 us.
Vclk clk_src 0 0
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 4u 0 4.001u {vddl})
Rrst rst_src rst_n 100
Vcode code_src 0 0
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

* EVERY HV DEVICE NODE
* The post step judges the regulator's devices while the references are down, from the
* expanded netlist. A save inside a sourced script is dropped, so the save is made here.
listing e > supply_order.lis
shell env PYTHONPATH=$ROOT python3 -m ovarsmeas.devices nodes supply_order.lis hv_nodes.cir
source hv_nodes.cir
save $hv_nodes vdda vrefp vrefp#branch

tran 2n 6.6u
wrdata supply_order.dat all

* REFERENCE CURRENT
meas tran iref_min min vrefp#branch from=0 to=5u
let iref_peak_ua = -iref_min * 1e6
echo "iref_peak_ua = $&iref_peak_ua"
meas tran iref_late_min min vrefp#branch from=5.2u to=6.6u
let iref_late_peak_ua = -iref_late_min * 1e6
echo "iref_late_peak_ua = $&iref_late_peak_ua"

* CLOSED ENABLES
* An enable counts as closed when sel is above half of vcore and sel_b below it.
meas tran rail_a find v(xdut.xcore.vcore) at=1.9u
meas tran rail_b find v(xdut.xcore.vcore) at=3.9u
let closed_unpowered = 0
let closed_reset = 0
foreach kind r c
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran sel_a find v(xdut.xcore.{$kind}sel{$line}) at=1.9u
    meas tran selb_a find v(xdut.xcore.{$kind}sel_b{$line}) at=1.9u
    meas tran sel_b find v(xdut.xcore.{$kind}sel{$line}) at=3.9u
    meas tran selb_b find v(xdut.xcore.{$kind}sel_b{$line}) at=3.9u
    let closed_unpowered = closed_unpowered + ((sel_a gt rail_a / 2) and (selb_a lt rail_a / 2))
    let closed_reset = closed_reset + ((sel_b gt rail_b / 2) and (selb_b lt rail_b / 2))
  end
end
echo "enables_closed_unpowered = $&closed_unpowered"
echo "enables_closed_reset = $&closed_reset"

* ENABLES WHILE THE REFERENCES FOLLOW
* Lines closed at each time point, against half of vcore, while vrefp comes up after vdda and
* vddl. Two closed rows would bridge the ladder through the buses.
let half_rail = v(xdut.xcore.vcore) / 2
let rows_closed = 0 * half_rail
let cols_closed = 0 * half_rail
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rows_closed = rows_closed + ((v(xdut.xcore.rsel{$line}) gt half_rail) and (v(xdut.xcore.rsel_b{$line}) lt half_rail))
  let cols_closed = cols_closed + ((v(xdut.xcore.csel{$line}) gt half_rail) and (v(xdut.xcore.csel_b{$line}) lt half_rail))
end
let rows_late = -1
let cols_late = -1
let rows_end = -1
let cols_end = -1
meas tran rows_late max rows_closed from=5.2u to=6.6u
meas tran cols_late max cols_closed from=5.2u to=6.6u
meas tran rows_end find rows_closed at=6.5u
meas tran cols_end find cols_closed at=6.5u
if rows_late lt 0 or cols_late lt 0 or rows_end lt 0 or cols_end lt 0
  echo "ERROR: closed-line count failed"
  quit 1
end
let late_rows_closed_max = rows_late
let late_cols_closed_max = cols_late
let late_enables_closed_end = rows_end + cols_end
echo "late_rows_closed_max = $&late_rows_closed_max"
echo "late_cols_closed_max = $&late_cols_closed_max"
echo "late_enables_closed_end = $&late_enables_closed_end"

* CORE RAIL WITH THE REFERENCES DOWN
let rail_floor = -1
meas tran rail_floor find v(xdut.xcore.vcore) at=5.1u
if rail_floor lt 0
  echo "ERROR: no vcore at 5.1 us"
  quit 1
end
let vcore_floor_v = rail_floor
echo "vcore_floor_v = $&vcore_floor_v"
.endc
.end
