ovars_dac power-up order: vdda first, then vddl with reset asserted
.include $ROOT/circuits/ovars_logic.spice
.include $ROOT/circuits/ovars_row_select.spice
.include $ROOT/circuits/ovars_col_select.spice
.include $ROOT/circuits/ovars_core.spice
.include $ROOT/circuits/ovars_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
* The references come up with vdda, as they would from a reference on the analog supply.
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 2u 0 3u {vddl})
Vrefp vrefp_src 0 PWL(0 0 1u 1.3)
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 PWL(0 0 1u 0.3)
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

.control
set num_threads=1
tran 2n 5u

* REFERENCE CURRENT
meas tran iref_min min vrefp#branch from=0 to=5u
let iref_peak_ua = -iref_min * 1e6
echo "iref_peak_ua = $&iref_peak_ua"

* CLOSED ENABLES
* An enable counts as closed when sel is above half of vdda and sel_b below it.
meas tran vdda_a find v(vdda) at=1.9u
meas tran vdda_b find v(vdda) at=3.9u
let closed_unpowered = 0
let closed_reset = 0
foreach kind r c
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran sel_a find v(xdut.xcore.{$kind}sel{$line}) at=1.9u
    meas tran selb_a find v(xdut.xcore.{$kind}sel_b{$line}) at=1.9u
    meas tran sel_b find v(xdut.xcore.{$kind}sel{$line}) at=3.9u
    meas tran selb_b find v(xdut.xcore.{$kind}sel_b{$line}) at=3.9u
    let closed_unpowered = closed_unpowered + ((sel_a gt vdda_a / 2) and (selb_a lt vdda_a / 2))
    let closed_reset = closed_reset + ((sel_b gt vdda_b / 2) and (selb_b lt vdda_b / 2))
  end
end
echo "enables_closed_unpowered = $&closed_unpowered"
echo "enables_closed_reset = $&closed_reset"
.endc
.end
