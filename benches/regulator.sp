ovars_regulator: vcore range, dropout, own current, loop at every supply, floor and sink

* SUPPLIES AND REFERENCE
vsupply vdda 0 {vdd}
vreference reference 0 1.3
rreference reference vrefp 10

xdut vcore vrefp vcore vdda 0 ovars_regulator

* LOAD
iload vcore 0 0
cload vcore 0 2p

* LOOP BREAK
* The 1 F capacitor pins the amplifier's feedback input to the AC drive and leaves the DC
* loop closed through the divider. The divider's own response from vcore to fb, with the
* amplifier gates on its taps, is taken in a second run that drives vcore through cforce
* instead, so that the pole of the tap stays in the loop.
cinject drive xdut.fb 1
vdrive drive 0 dc 0 ac 1
cforce force vcore 1e-18
vforce force 0 dc 0 ac 0

.control
set num_threads=1

* SENTINELS
* A failed measure keeps its old value, so every figure starts at a value that no
* measurement can give and is checked before it is printed.
let vcore_min_v = 1e3
let vcore_max_v = -1e3
let supply_current_ua = -1e3
let phase_margin_deg = 1e3
let amp_gain_db = 1e3
let crossover_mhz = -1
let dropout_mv = -1e3
let vcore_floor_v = -1e3
let floor_device_max_v = -1e3
let sink_dc_vcore_v = -1e3
let states = 0

* RANGE AND OWN CURRENT
foreach supply 3.1 3.3 3.6 3.0
  alter vsupply dc=$supply
  if $supply = 3.0
    set loads = ( 0.6e-3 )
  else
    set loads = ( 0 10e-6 0.66e-3 )
  end
  foreach load $loads
    alter iload dc=$load
    op
    let bias_ua = @n.xdut.xbias_p2.nsg13_hv_pmos[ids] * 1e6
    if abs(bias_ua) lt 0.1
      echo "ERROR: bias not running at vdda $supply V, load $load A"
      quit 1
    end
    let vcore_now = v(vcore)
    let own_ua = (-i(vsupply) - $load) * 1e6
    echo "state: vdda $supply V, load $load A, vcore $&vcore_now V, own current $&own_ua uA"
    let states = states + 1
    if $supply = 3.0
      let dropout_mv = ($supply - vcore_now) * 1e3
    else
      let vcore_min_v = (vcore_now lt vcore_min_v) * vcore_now + (vcore_now ge vcore_min_v) * vcore_min_v
      let vcore_max_v = (vcore_now gt vcore_max_v) * vcore_now + (vcore_now le vcore_max_v) * vcore_max_v
    end
    if $supply = 3.6
      let supply_current_ua = (own_ua gt supply_current_ua) * own_ua + (own_ua le supply_current_ua) * supply_current_ua
    end
    destroy op1
  end
end

* SINK
* 0.5 mA pushed into vcore in place of the load. A lone op here can fall back to a
* transient op that leaves the sink off, so the push is swept up from no load and the
* sink current is checked.
alter vsupply dc=3.6
save all @n.xdut.xsink.nsg13_hv_nmos[ids]
dc iload 0 -500e-6 -5e-6
let last = length(v(vcore)) - 1
let sink_ua = @n.xdut.xsink.nsg13_hv_nmos[ids][last] * 1e6
if sink_ua lt 450
  echo "ERROR: the sink carries $&sink_ua uA with 0.5 mA pushed into vcore"
  quit 1
end
let sink_dc_vcore_v = v(vcore)[last]
let states = states + 1
alter iload dc=0

* FLOOR
* vdda up with vrefp still at 0 V, core off
alter iload dc=0
alter vreference dc=0
op
let bias_ua = @n.xdut.xbias_p2.nsg13_hv_pmos[ids] * 1e6
if abs(bias_ua) lt 0.1
  echo "ERROR: bias not running on the floor"
  quit 1
end
let vcore_floor_v = v(vcore)
let states = states + 1

* Worst |VGS|, |VGD| and |VDS| of every regulator device from its own operating point
set nmos = ( xbias_n1 xbias_n2 xstart_off xstart_inject xstack_n1 xstack_n2 xload_left )
set nmos = ( $nmos xload_right xturn xout_n xfloor xfollow_n xsink_load xsink_mirror xsink_c xsink xdecap )
set nmos = ( $nmos xboost_sense xboost_diode1 xboost_diode2 xboost xboost_cascode_n xtrack_n )
set nmos = ( $nmos xsink_rep1 xsink_rep2 xsink_keep xsink_floor xsink_casc xwake_reset xwake_switch xwake_limit )
set pmos = ( xbias_p1 xbias_p2 xstart_up1 xstart_up2 xstack_p xstand_p xtail xin_fb xin_ref )
set pmos = ( $pmos xturn_p xout_p xclamp xlag_c xsource xfollow xpass xsink_tail xsink_in xsink_ref )
set pmos = ( $pmos xboost_up xboost_cascode xtrack_src xtrack_p xsink_hold_p xsink_fold_clamp )
let worst = 0
foreach device $nmos
  let vgs = abs(@n.xdut.{$device}.nsg13_hv_nmos[vgs])
  let vds = abs(@n.xdut.{$device}.nsg13_hv_nmos[vds])
  let vgd = abs(@n.xdut.{$device}.nsg13_hv_nmos[vgs] - @n.xdut.{$device}.nsg13_hv_nmos[vds])
  let largest = (vgs gt vds) * vgs + (vgs le vds) * vds
  let largest = (vgd gt largest) * vgd + (vgd le largest) * largest
  echo "floor: $device $&largest V"
  let worst = (largest gt worst) * largest + (largest le worst) * worst
end
foreach device $pmos
  let vgs = abs(@n.xdut.{$device}.nsg13_hv_pmos[vgs])
  let vds = abs(@n.xdut.{$device}.nsg13_hv_pmos[vds])
  let vgd = abs(@n.xdut.{$device}.nsg13_hv_pmos[vgs] - @n.xdut.{$device}.nsg13_hv_pmos[vds])
  let largest = (vgs gt vds) * vgs + (vgs le vds) * vds
  let largest = (vgd gt largest) * vgd + (vgd le largest) * largest
  echo "floor: $device $&largest V"
  let worst = (largest gt worst) * largest + (largest le worst) * worst
end
let floor_device_max_v = worst

* DC CHECKS AND FIGURES
if states lt 12
  echo "ERROR: only $&states of 12 states were simulated"
  quit 1
end
if vcore_min_v gt 1e2 or vcore_max_v lt -1e2 or supply_current_ua lt -1e2 or dropout_mv lt -1e2
  echo "ERROR: a DC figure was not measured"
  quit 1
end
if vcore_floor_v lt -1e2 or floor_device_max_v lt -1e2 or sink_dc_vcore_v lt -1e2
  echo "ERROR: the floor or sink state was not measured"
  quit 1
end
echo "vcore_min_v = $&vcore_min_v"
echo "vcore_max_v = $&vcore_max_v"
echo "dropout_mv = $&dropout_mv"
echo "supply_current_ua = $&supply_current_ua"
echo "vcore_floor_v = $&vcore_floor_v"
echo "floor_device_max_v = $&floor_device_max_v"
echo "sink_dc_vcore_v = $&sink_dc_vcore_v"

* LOOP
* The DC figures above are printed before the loop is broken, so that a divider fault that
* leaves no loop to measure still shows its vcore.
destroy all
alter vreference dc=1.3
alter iload dc=0
foreach supply 3.1 3.6 3.0 3.3
  alter vsupply dc=$supply
  if $supply = 3.0
    set loads = ( 0.6e-3 )
  else
    set loads = ( 0 10e-6 0.1e-3 0.3e-3 0.66e-3 )
  end
  foreach load $loads
    alter iload dc=$load
    op
    alter cinject 1e-18
    alter cforce 1
    alter vdrive ac = 0
    alter vforce ac = 1
    ac dec 20 1 1g
    let divider = v(xdut.fb) / v(vcore)
    set divider_plot = $curplot
    alter cinject 1
    alter cforce 1e-18
    alter vdrive ac = 1
    alter vforce ac = 0
    ac dec 20 1 1g
    let loop = -{$divider_plot}.divider * v(vcore) / v(xdut.fb)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let gain = db(v(xdut.pgate) / v(xdut.fb))
    let low_gain_db = loop_db[0]
    let amp_db = gain[0]
    * In dropout the amplifier sits at its rail and the loop gain falls below 20 dB, so
    * there is no loop to judge.
    if $supply = 3.0 and low_gain_db lt 20
      echo "state: vdda 3.0 V is in dropout (loop gain $&low_gain_db dB), no phase margin taken"
    end
    * From 3.1 V up a loop gain that low means vcore has lost regulation (a divider fault, for
    * example). Its margin is counted as 0 deg, so the run still prints its figures and fails.
    if $supply ne 3.0 and low_gain_db lt 20
      echo "state: vdda $supply V, load $load A, no loop (loop gain $&low_gain_db dB), phase margin counted as 0 deg"
      let phase_margin_deg = 0
      let amp_gain_db = (amp_db lt amp_gain_db) * amp_db + (amp_db ge amp_gain_db) * amp_gain_db
      let crossover_mhz = 0
    end
    if low_gain_db ge 20
      let unity_hz = -1
      let unity_phase = 1e3
      meas ac unity_hz when loop_db=0 cross=last
      meas ac unity_phase find loop_phase at=unity_hz
      if unity_hz le 0 or unity_phase gt 360
        echo "ERROR: loop measure failed at vdda $supply V, load $load A"
        quit 1
      end
      let margin = 180 + unity_phase
      let unity_mhz = unity_hz / 1e6
      echo "state: vdda $supply V, load $load A, crossover $&unity_mhz MHz, phase margin $&margin deg, amplifier gain $&amp_db dB"
      let phase_margin_deg = (margin lt phase_margin_deg) * margin + (margin ge phase_margin_deg) * phase_margin_deg
      if $supply = 3.3
        let amp_gain_db = (amp_db lt amp_gain_db) * amp_db + (amp_db ge amp_gain_db) * amp_gain_db
        * 3.3 V and full load come last
        let crossover_mhz = unity_mhz
      end
    end
    destroy all
  end
end

* LOOP CHECKS AND FIGURES
if phase_margin_deg gt 900 or amp_gain_db gt 900 or crossover_mhz lt 0
  echo "ERROR: a loop figure was not measured"
  quit 1
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "amp_gain_db = $&amp_gain_db"
quit 0
.endc

.end
