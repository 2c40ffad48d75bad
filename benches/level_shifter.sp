Ovars level shifter: wake with vddl low, close and open delays, idle current, device voltages

* SUPPLIES
* vdda ramps with vddl held at 0 V, then vddl comes up with in low.
Vvdda vdda_src 0 pwl(0 0 1u {vdd})
Rvdda vdda_src vdda 1
Vvddl vddl_src 0 pwl(0 0 1.5u 0 1.6u {vddl})
Rvddl vddl_src vddl 1

* The switch wells get their own source, so that their junction leakage to the taps stays out
* of the idle current.
Vwell well 0 pwl(0 0 1u {vdd})

* INPUT
* two close and two open edges, 0.5 ns each, through 1 kOhm
Vin in_src 0 pwl(0 0 2u 0 2.0005u {vddl} 2.2u {vddl} 2.2005u 0
+ 2.4u 0 2.4005u {vddl} 2.6u {vddl} 2.6005u 0)
Rin in_src in 1k

Xdut in sel sel_b vddl vdda 0 ovars_level_shifter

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
* The kicks that a driver's gate edge couples into sel and sel_b last about 50 ps, so the step
* is held to 10 ps to resolve them.
tran 50p 2.8u 0 10p

* SENTINELS
* A failed measure keeps its old value, so every measure starts at a sentinel that is checked
* before any figure is printed.
set measures = ( wake_sel wake_sel_b_v vddl_on vdda_on )
set measures = ( $measures in_close1 sel_close1 sel_b_close1 in_close2 sel_close2 sel_b_close2 )
set measures = ( $measures in_open1 sel_open1 sel_b_open1 in_open2 sel_open2 sel_b_open2 )
set measures = ( $measures vdda_high vddl_high vdda_low vddl_low )
foreach name $measures
  let $name = -1e30
end

* WAKE WITH VDDL LOW
meas tran wake_sel find v(sel) at=1.45u
meas tran wake_sel_b_v find v(sel_b) at=1.45u

* EDGES
meas tran vddl_on find v(vddl) at=1.9u
meas tran vdda_on find v(vdda) at=1.9u
let half_low = vddl_on / 2
let half_high = vdda_on / 2

meas tran in_close1 when v(in)=$&half_low rise=1 td=1.95u
meas tran sel_close1 when v(sel)=$&half_high rise=1 td=1.95u
meas tran sel_b_close1 when v(sel_b)=$&half_high fall=1 td=1.95u
meas tran in_open1 when v(in)=$&half_low fall=1 td=2.15u
meas tran sel_open1 when v(sel)=$&half_high fall=1 td=2.15u
meas tran sel_b_open1 when v(sel_b)=$&half_high rise=1 td=2.15u
meas tran in_close2 when v(in)=$&half_low rise=1 td=2.35u
meas tran sel_close2 when v(sel)=$&half_high rise=1 td=2.35u
meas tran sel_b_close2 when v(sel_b)=$&half_high fall=1 td=2.35u
meas tran in_open2 when v(in)=$&half_low fall=1 td=2.55u
meas tran sel_open2 when v(sel)=$&half_high fall=1 td=2.55u
meas tran sel_b_open2 when v(sel_b)=$&half_high rise=1 td=2.55u

* IDLE CURRENT
* closed from 2.1 to 2.19 us, open from 2.3 to 2.39 us
meas tran vdda_high avg i(Vvdda) from=2.1u to=2.19u
meas tran vddl_high avg i(Vvddl) from=2.1u to=2.19u
meas tran vdda_low avg i(Vvdda) from=2.3u to=2.39u
meas tran vddl_low avg i(Vvddl) from=2.3u to=2.39u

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
let current_high = abs(vdda_high + vddl_high)
let current_low = abs(vdda_low + vddl_low)
let idle_current_na = 1e9 * ((current_high gt current_low) * current_high + (current_high le current_low) * current_low)
print close_delay_ns open_delay_ns bbm_gap_ns bbm_gap_first_ns idle_current_na

* DEVICE VOLTAGES
* worst |VGS|, |VGD| and |VDS| of every hv device over the whole run, wake ramp included
let vgs_pd_b_v = vecmax(abs(v(in)))
let vgd_pd_b_v = vecmax(abs(v(in) - v(xdut.lat_b)))
let vds_pd_b_v = vecmax(abs(v(xdut.lat_b)))
let vgs_pd_v = vecmax(abs(v(xdut.in_b)))
let vgd_pd_v = vecmax(abs(v(xdut.in_b) - v(xdut.lat)))
let vds_pd_v = vecmax(abs(v(xdut.lat)))
let vgs_pu_b_v = vecmax(abs(v(xdut.lat) - v(vdda)))
let vgd_pu_b_v = vecmax(abs(v(xdut.lat) - v(xdut.lat_b)))
let vds_pu_b_v = vecmax(abs(v(xdut.lat_b) - v(vdda)))
let vgs_pu_v = vecmax(abs(v(xdut.lat_b) - v(vdda)))
let vgd_pu_v = vecmax(abs(v(xdut.lat_b) - v(xdut.lat_r)))
let vds_pu_v = vecmax(abs(v(xdut.lat_r) - v(vdda)))
let vgs_keep_v = vecmax(abs(v(xdut.lat_b)))
let vgd_keep_v = vecmax(abs(v(xdut.lat_b) - v(xdut.lat)))
let vds_keep_v = vecmax(abs(v(xdut.lat)))
let vgs_drv_n_v = vecmax(abs(v(xdut.lat)))
let vgd_drv_n_v = vecmax(abs(v(xdut.lat) - v(xdut.drive_b)))
let vds_drv_n_v = vecmax(abs(v(xdut.drive_b)))
let vgs_drv_p_v = vecmax(abs(v(xdut.lat) - v(vdda)))
let vgd_drv_p_v = vecmax(abs(v(xdut.lat) - v(xdut.drive_b)))
let vds_drv_p_v = vecmax(abs(v(xdut.drive_b) - v(vdda)))
let vgs_sel_n_v = vecmax(abs(v(xdut.drive_b)))
let vgd_sel_n_v = vecmax(abs(v(xdut.drive_b) - v(sel)))
let vds_sel_n_v = vecmax(abs(v(sel)))
let vgs_sel_p_v = vecmax(abs(v(xdut.drive_b) - v(vdda)))
let vgd_sel_p_v = vecmax(abs(v(xdut.drive_b) - v(sel)))
let vds_sel_p_v = vecmax(abs(v(sel) - v(vdda)))
let vgs_sel_b_n_v = vecmax(abs(v(xdut.lat)))
let vgd_sel_b_n_v = vecmax(abs(v(xdut.lat) - v(sel_b)))
let vds_sel_b_n_v = vecmax(abs(v(sel_b)))
let vgs_sel_b_p_v = vecmax(abs(v(xdut.lat) - v(vdda)))
let vgd_sel_b_p_v = vecmax(abs(v(xdut.lat) - v(sel_b)))
let vds_sel_b_p_v = vecmax(abs(v(sel_b) - v(vdda)))
print vgs_pd_b_v vgd_pd_b_v vds_pd_b_v vgs_pd_v vgd_pd_v vds_pd_v
print vgs_pu_b_v vgd_pu_b_v vds_pu_b_v vgs_pu_v vgd_pu_v vds_pu_v
print vgs_keep_v vgd_keep_v vds_keep_v
print vgs_drv_n_v vgd_drv_n_v vds_drv_n_v vgs_drv_p_v vgd_drv_p_v vds_drv_p_v
print vgs_sel_n_v vgd_sel_n_v vds_sel_n_v vgs_sel_p_v vgd_sel_p_v vds_sel_p_v
print vgs_sel_b_n_v vgd_sel_b_n_v vds_sel_b_n_v vgs_sel_b_p_v vgd_sel_b_p_v vds_sel_b_p_v

let all_vgs = vector(11)
let all_vgd = vector(11)
let all_vds = vector(11)
let all_vgs[0] = vgs_pd_b_v
let all_vgs[1] = vgs_pd_v
let all_vgs[2] = vgs_pu_b_v
let all_vgs[3] = vgs_pu_v
let all_vgs[4] = vgs_keep_v
let all_vgs[5] = vgs_drv_n_v
let all_vgs[6] = vgs_drv_p_v
let all_vgs[7] = vgs_sel_n_v
let all_vgs[8] = vgs_sel_p_v
let all_vgs[9] = vgs_sel_b_n_v
let all_vgs[10] = vgs_sel_b_p_v
let all_vgd[0] = vgd_pd_b_v
let all_vgd[1] = vgd_pd_v
let all_vgd[2] = vgd_pu_b_v
let all_vgd[3] = vgd_pu_v
let all_vgd[4] = vgd_keep_v
let all_vgd[5] = vgd_drv_n_v
let all_vgd[6] = vgd_drv_p_v
let all_vgd[7] = vgd_sel_n_v
let all_vgd[8] = vgd_sel_p_v
let all_vgd[9] = vgd_sel_b_n_v
let all_vgd[10] = vgd_sel_b_p_v
let all_vds[0] = vds_pd_b_v
let all_vds[1] = vds_pd_v
let all_vds[2] = vds_pu_b_v
let all_vds[3] = vds_pu_v
let all_vds[4] = vds_keep_v
let all_vds[5] = vds_drv_n_v
let all_vds[6] = vds_drv_p_v
let all_vds[7] = vds_sel_n_v
let all_vds[8] = vds_sel_p_v
let all_vds[9] = vds_sel_b_n_v
let all_vds[10] = vds_sel_b_p_v
let vgs_max_v = vecmax(all_vgs)
let vgd_max_v = vecmax(all_vgd)
let vds_max_v = vecmax(all_vds)
print vgs_max_v vgd_max_v vds_max_v

* ENABLE EXCURSIONS
* A closed switch already sits at its |VGS| rating, so sel and sel_b must stay between vss and
* vdda. The worst excursion past either rail over the whole run is printed, zero if none.
let over_sel = vecmax(v(sel) - v(vdda))
let over_sel_b = vecmax(v(sel_b) - v(vdda))
let under_sel = vecmax(-v(sel))
let under_sel_b = vecmax(-v(sel_b))
let over = (over_sel gt over_sel_b) * over_sel + (over_sel le over_sel_b) * over_sel_b
let under = (under_sel gt under_sel_b) * under_sel + (under_sel le under_sel_b) * under_sel_b
let enable_overshoot_mv = 1e3 * (over + abs(over)) / 2
let enable_undershoot_mv = 1e3 * (under + abs(under)) / 2
print enable_overshoot_mv enable_undershoot_mv
.endc

.end
