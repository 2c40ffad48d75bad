Ovars level shifter: wake with vddl low, close and open delays, idle current, device voltages

* CORE RAIL
* vdda and vrefp ramp together and the regulator makes the rail, as in ovars_core. Rload stands
* for the buffer and bias (about 0.5 mA), and the shifter's own current is read in Vvcore.
Vvdda vdda_src 0 pwl(0 0 1u {vdd})
Rvdda vdda_src vdda 1
Vvrefp vrefp_src 0 pwl(0 0 1u 1.3)
Rvrefp vrefp_src vrefp 10
Xreg rail vrefp rail vdda 0 ovars_regulator
Rload rail 0 6k
Vvcore vcore rail 0

* LOGIC SUPPLY
* comes up 2 us after vdda, once the regulator has brought the rail up, with in low
Vvddl vddl_src 0 pwl(0 0 3u 0 3.1u {vddl})
Rvddl vddl_src vddl 1

* The switch wells get their own source, so that their junction leakage to the taps stays out
* of the idle current.
Vwell well rail 0

* INPUT
* two close and two open edges, 0.5 ns each, through 1 kOhm
Vin in_src 0 pwl(0 0 3.5u 0 3.5005u {vddl} 3.7u {vddl} 3.7005u 0
+ 3.9u 0 3.9005u {vddl} 4.1u {vddl} 4.1005u 0)
Rin in_src in 1k

* FINE STEP
* The kicks that a driver's gate edge couples into the outputs last about 50 ps. These sources
* put a breakpoint every 10 ps for 6 ns after each input edge, which holds the step there to
* 10 ps and leaves the rest of the run to the error control.
Vfine1 fine1 0 pulse(0 1 3.5u 10p 10p 10p 40p 150)
Vfine2 fine2 fine1 pulse(0 1 3.7u 10p 10p 10p 40p 150)
Vfine3 fine3 fine2 pulse(0 1 3.9u 10p 10p 10p 40p 150)
Vfine4 fine4 fine3 pulse(0 1 4.1u 10p 10p 10p 40p 150)
Rfine fine4 0 1k

Xdut in sel sel_b vddl vcore 0 ovars_level_shifter

* LOAD
* one enable line: 16 switch gates and 30 fF of wire on each output, switches at the bottom tap,
* where their NMOS gates take the most charge
Vtap tap 0 0.3
Cwire_sel sel 0 30f
Cwire_sel_b sel_b 0 30f
Xsw0 tap tap sel sel_b well 0 ovars_tgate
Xsw1 tap tap sel sel_b well 0 ovars_tgate
Xsw2 tap tap sel sel_b well 0 ovars_tgate
Xsw3 tap tap sel sel_b well 0 ovars_tgate
Xsw4 tap tap sel sel_b well 0 ovars_tgate
Xsw5 tap tap sel sel_b well 0 ovars_tgate
Xsw6 tap tap sel sel_b well 0 ovars_tgate
Xsw7 tap tap sel sel_b well 0 ovars_tgate
Xsw8 tap tap sel sel_b well 0 ovars_tgate
Xsw9 tap tap sel sel_b well 0 ovars_tgate
Xsw10 tap tap sel sel_b well 0 ovars_tgate
Xsw11 tap tap sel sel_b well 0 ovars_tgate
Xsw12 tap tap sel sel_b well 0 ovars_tgate
Xsw13 tap tap sel sel_b well 0 ovars_tgate
Xsw14 tap tap sel sel_b well 0 ovars_tgate
Xsw15 tap tap sel sel_b well 0 ovars_tgate

.control
set num_threads=1
* Without a largest step ngspice would cap the step at the print step. The fine-step sources
* hold it to 10 ps at the edges.
tran 50p 4.3u 0 0.2n

* SENTINELS
* A failed measure keeps its old value, so every measure starts at a sentinel that is checked
* before any figure is printed.
set measures = ( wake_sel wake_sel_b_v vddl_on vcore_on )
set measures = ( $measures in_close1 sel_close1 sel_b_close1 in_close2 sel_close2 sel_b_close2 )
set measures = ( $measures in_open1 sel_open1 sel_b_open1 in_open2 sel_open2 sel_b_open2 )
set measures = ( $measures vcore_high vddl_high vcore_low vddl_low )
foreach name $measures
  let $name = -1e30
end

* WAKE WITH VDDL LOW
meas tran wake_sel find v(sel) at=2.95u
meas tran wake_sel_b_v find v(sel_b) at=2.95u

* EDGES
meas tran vddl_on find v(vddl) at=3.4u
meas tran vcore_on find v(vcore) at=3.4u
let half_low = vddl_on / 2
let half_high = vcore_on / 2

meas tran in_close1 when v(in)=$&half_low rise=1 td=3.45u
meas tran sel_close1 when v(sel)=$&half_high rise=1 td=3.45u
meas tran sel_b_close1 when v(sel_b)=$&half_high fall=1 td=3.45u
meas tran in_open1 when v(in)=$&half_low fall=1 td=3.65u
meas tran sel_open1 when v(sel)=$&half_high fall=1 td=3.65u
meas tran sel_b_open1 when v(sel_b)=$&half_high rise=1 td=3.65u
meas tran in_close2 when v(in)=$&half_low rise=1 td=3.85u
meas tran sel_close2 when v(sel)=$&half_high rise=1 td=3.85u
meas tran sel_b_close2 when v(sel_b)=$&half_high fall=1 td=3.85u
meas tran in_open2 when v(in)=$&half_low fall=1 td=4.05u
meas tran sel_open2 when v(sel)=$&half_high fall=1 td=4.05u
meas tran sel_b_open2 when v(sel_b)=$&half_high rise=1 td=4.05u

* IDLE CURRENT
* closed from 3.6 to 3.69 us, open from 3.8 to 3.89 us
meas tran vcore_high avg i(Vvcore) from=3.6u to=3.69u
meas tran vddl_high avg i(Vvddl) from=3.6u to=3.69u
meas tran vcore_low avg i(Vvcore) from=3.8u to=3.89u
meas tran vddl_low avg i(Vvddl) from=3.8u to=3.89u

set failed = 0
foreach name $measures
  if $name lt -1e20
    echo "ERROR: measure $name failed"
    set failed = 1
  end
end
if $failed = 1
  quit 1
end

* An edge that never arrives inside its own 200 ns window would also be read from the next edge.
let edge_window = 150e-9
let late_close1 = (sel_close1 gt sel_b_close1) * sel_close1 + (sel_close1 le sel_b_close1) * sel_b_close1
let late_close2 = (sel_close2 gt sel_b_close2) * sel_close2 + (sel_close2 le sel_b_close2) * sel_b_close2
let late_open1 = (sel_open1 gt sel_b_open1) * sel_open1 + (sel_open1 le sel_b_open1) * sel_b_open1
let late_open2 = (sel_open2 gt sel_b_open2) * sel_open2 + (sel_open2 le sel_b_open2) * sel_b_open2
let early_close1 = (sel_close1 lt sel_b_close1) * sel_close1 + (sel_close1 ge sel_b_close1) * sel_b_close1
let early_close2 = (sel_close2 lt sel_b_close2) * sel_close2 + (sel_close2 ge sel_b_close2) * sel_b_close2
let close1 = late_close1 - in_close1
let close2 = late_close2 - in_close2
let open1 = late_open1 - in_open1
let open2 = late_open2 - in_open2
let first_close1 = early_close1 - in_close1
let first_close2 = early_close2 - in_close2
if close1 gt edge_window or close2 gt edge_window or open1 gt edge_window or open2 gt edge_window
  echo "ERROR: an output edge is missing from its window"
  quit 1
end

* FIGURES
* distance of sel from vss, the open level, either way
let wake_sel_v = abs(wake_sel)
print wake_sel_v

* The gap is taken from the slower close edge's later output as well as from its first output,
* because a switch starts to conduct at the first of its two gate edges.
let close_delay_ns = 1e9 * ((close1 gt close2) * close1 + (close1 le close2) * close2)
let open_delay_ns = 1e9 * ((open1 gt open2) * open1 + (open1 le open2) * open2)
let close_fast_ns = 1e9 * ((close1 lt close2) * close1 + (close1 ge close2) * close2)
let first_close_ns = 1e9 * ((first_close1 lt first_close2) * first_close1 + (first_close1 ge first_close2) * first_close2)
let bbm_gap_ns = close_fast_ns - open_delay_ns
let bbm_gap_first_ns = first_close_ns - open_delay_ns
let current_high = abs(vcore_high + vddl_high)
let current_low = abs(vcore_low + vddl_low)
let idle_current_na = 1e9 * ((current_high gt current_low) * current_high + (current_high le current_low) * current_low)
print close_delay_ns open_delay_ns bbm_gap_ns bbm_gap_first_ns idle_current_na

* DEVICE VOLTAGES
* worst |VGS|, |VGD| and |VDS| of every hv device over the whole run, wake ramp included
define span(a, b) vecmax(abs(a - b))
let vss = 0 * time
let lat = v(xdut.lat)
let lat_b = v(xdut.lat_b)
let lat_r = v(xdut.lat_r)
let in_b = v(xdut.in_b)
let hold = v(xdut.hold)
let hold_b = v(xdut.hold_b)
let drive_b = v(xdut.drive_b)

let vgs_pd_b_v = span(hold_b, vss)
let vgd_pd_b_v = span(hold_b, lat_b)
let vds_pd_b_v = span(lat_b, vss)
let vgs_pd_v = span(hold, vss)
let vgd_pd_v = span(hold, lat)
let vds_pd_v = span(lat, vss)
let vgs_pu_b_v = span(lat, v(vcore))
let vgd_pu_b_v = span(lat, lat_b)
let vds_pu_b_v = span(lat_b, v(vcore))
let vgs_pu_v = span(lat_b, v(vcore))
let vgd_pu_v = span(lat_b, lat_r)
let vds_pu_v = span(lat_r, v(vcore))
let vgs_keep_v = span(lat_b, vss)
let vgd_keep_v = span(lat_b, lat)
let vds_keep_v = span(lat, vss)
let vgs_drv_n_v = span(lat, vss)
let vgd_drv_n_v = span(lat, drive_b)
let vds_drv_n_v = span(drive_b, vss)
let vgs_drv_p_v = span(lat, v(vcore))
let vgd_drv_p_v = span(lat, drive_b)
let vds_drv_p_v = span(drive_b, v(vcore))
let vgs_sel_n_v = span(drive_b, vss)
let vgd_sel_n_v = span(drive_b, v(sel))
let vds_sel_n_v = span(v(sel), vss)
let vgs_sel_p_v = span(drive_b, v(vcore))
let vgd_sel_p_v = span(drive_b, v(sel))
let vds_sel_p_v = span(v(sel), v(vcore))
let vgs_sel_b_n_v = span(lat, vss)
let vgd_sel_b_n_v = span(lat, v(sel_b))
let vds_sel_b_n_v = span(v(sel_b), vss)
let vgs_sel_b_p_v = span(lat, v(vcore))
let vgd_sel_b_p_v = span(lat, v(sel_b))
let vds_sel_b_p_v = span(v(sel_b), v(vcore))
let vgs_pull_sel_v = span(in_b, vss)
let vgd_pull_sel_v = span(in_b, v(sel))
let vds_pull_sel_v = span(v(sel), vss)
let vgs_pull_sel_b_v = span(v(in), vss)
let vgd_pull_sel_b_v = span(v(in), v(sel_b))
let vds_pull_sel_b_v = span(v(sel_b), vss)
let vgs_push_sel_v = span(v(in), v(sel))
let vgd_push_sel_v = span(v(in), v(vcore))
let vds_push_sel_v = span(v(vcore), v(sel))
let vgs_push_sel_b_v = span(in_b, v(sel_b))
let vgd_push_sel_b_v = span(in_b, v(vcore))
let vds_push_sel_b_v = span(v(vcore), v(sel_b))

set devices = ( pd_b pd pu_b pu keep drv_n drv_p sel_n sel_p sel_b_n sel_b_p )
set devices = ( $devices pull_sel pull_sel_b push_sel push_sel_b )
foreach dev $devices
  print vgs_{$dev}_v vgd_{$dev}_v vds_{$dev}_v
end

let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
foreach dev $devices
  foreach kind vgs vgd vds
    let this = {$kind}_{$dev}_v
    let worst = {$kind}_max_v
    let {$kind}_max_v = (this gt worst) * this + (this le worst) * worst
  end
end
print vgs_max_v vgd_max_v vds_max_v

* NODE EXCURSIONS
* worst excursion of any internal node or output past vss or vcore over the whole run, zero if
* none
let over = 0
let under = 0
foreach node lat lat_b lat_r drive_b in_b hold hold_b
  let this_over = vecmax({$node} - v(vcore))
  let this_under = vecmax(-{$node})
  let over = (this_over gt over) * this_over + (this_over le over) * over
  let under = (this_under gt under) * this_under + (this_under le under) * under
end
let node_overshoot_mv = 1e3 * over
let node_undershoot_mv = 1e3 * under

* ENABLE EXCURSIONS
* A closed switch already sits at its |VGS| rating, so sel and sel_b must stay between vss and
* vcore.
let over_sel = vecmax(v(sel) - v(vcore))
let over_sel_b = vecmax(v(sel_b) - v(vcore))
let under_sel = vecmax(-v(sel))
let under_sel_b = vecmax(-v(sel_b))
let over = (over_sel gt over_sel_b) * over_sel + (over_sel le over_sel_b) * over_sel_b
let under = (under_sel gt under_sel_b) * under_sel + (under_sel le under_sel_b) * under_sel_b
let enable_overshoot_mv = 1e3 * (over + abs(over)) / 2
let enable_undershoot_mv = 1e3 * (under + abs(under)) / 2
let node_overshoot_mv = (enable_overshoot_mv gt node_overshoot_mv) * enable_overshoot_mv + (enable_overshoot_mv le node_overshoot_mv) * node_overshoot_mv
let node_undershoot_mv = (enable_undershoot_mv gt node_undershoot_mv) * enable_undershoot_mv + (enable_undershoot_mv le node_undershoot_mv) * node_undershoot_mv
print enable_overshoot_mv enable_undershoot_mv node_overshoot_mv node_undershoot_mv
.endc

.end
