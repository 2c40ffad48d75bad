ovars_dac with the references applied before vdda, outside the operating conditions
.include $ROOT/circuits/ovars_logic.spice
.include $ROOT/circuits/ovars_row_select.spice
.include $ROOT/circuits/ovars_col_select.spice
.include $ROOT/circuits/ovars_core.spice
.include $ROOT/circuits/ovars_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
* The references come up first and hold with both supplies at 0 V, then vdda and vddl follow.
Vrefp vrefp_src 0 PWL(0 0 1u 1.3)
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 PWL(0 0 1u 0.3)
Rrefn vrefn_src vrefn 10
Vdda vdda 0 PWL(0 0 2u 0 3u {vdd})
Vddl vddl 0 PWL(0 0 3u 0 4u {vddl})

* CLOCK, RESET AND CODE
* Clock and code stay low, and reset is held, so code 0 is selected once vddl is up.
Vclk clk_src 0 0
Rclk clk_src clk 100
Vrst rst_src 0 0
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
save vrefp#branch vdda#branch xdut.xcore.vcore out
tran 2n 5u

* REFERENCE CURRENT
set measures = ( iref_unpowered iref_min iref_end )
foreach name $measures
  let $name = 1e30
end
meas tran iref_unpowered find vrefp#branch at=1.9u
meas tran iref_min min vrefp#branch from=0 to=5u
meas tran iref_end find vrefp#branch at=4.9u
foreach name $measures
  if $name gt 1e20
    echo "ERROR: measure $name failed"
    quit 1
  end
end
let iref_unpowered_ua = -iref_unpowered * 1e6
let iref_peak_ua = -iref_min * 1e6
let iref_end_ua = -iref_end * 1e6
echo "iref_unpowered_ua = $&iref_unpowered_ua"
echo "iref_peak_ua = $&iref_peak_ua"
echo "iref_end_ua = $&iref_end_ua"
.endc
.end
