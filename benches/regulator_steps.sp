ovars_regulator: power-down load steps, sink push and sink loop

* SUPPLIES AND REFERENCE
vsupply vdda 0 {vdd}
vreference reference 0 1.3
rreference reference vrefp 10

xdut vcore vrefp wake vdda 0 ovars_regulator

* WAKE
* wake swings between 0 V and vcore. The core current starts to rise lead after the wake edge,
* a delay that the power-down circuit must provide, because a shorter one leaves the pull on lag
* too little time. wake falls as power-down is entered and is held high for the sink states.
.param lead=0.3u
bwake wake 0 v = v(vcore) * v(awake)
vawake awake 0 PWL(0 0 {2u-lead} 0 {2u-lead+10n} 1 14u 1 14.01u 0)

* LOAD
* The core current rises from 10 uA to 0.55 mA in 0.5 us at power-down exit and falls back
* over 2 us at entry.
iload vcore 0 PWL(0 10u 2u 10u 2.5u 0.55m 14u 0.55m 16u 10u 28u 10u)
cload vcore 0 2p

* PASS GATE HOLD
* rhold is alter'ed to 1 ohm for the sink states.
vhold held 0 dc 0
rhold held xdut.pgate 1e15

* SINK LOOP BREAK
* As in the main loop's bench, the 1 F capacitor pins the sink amplifier's input (the sense
* tap) to the AC drive, and a second run drives vcore to take the divider's own response.
* fb sits 2 % above sense on the same string, so the main amplifier sees the drive too.
* pgate is held in every sink state, so that path adds nothing to the loop.
cinject drive xdut.sense 1e-18
vdrive drive 0 dc 0 ac 0
cforce force vcore 1e-18
vforce force 0 dc 0 ac 0

.control
set num_threads=1

* SENTINELS
let exit_vcore_min_v = 1e3
let exit_low_vcore_min_v = 1e3
let entry_vcore_max_v = -1e3
let wake_alone_vcore_max_v = -1e3
let sink_vcore_v = -1e3
let sink_ringing_mv = -1e3
let sink_phase_margin_deg = 1e3
let runs = 0

* POWER-DOWN EXIT AND ENTRY
save vcore
foreach supply 3.0 3.3 3.6
  alter vsupply dc=$supply
  tran 2n 28u 0 5n
  let low = 1e3
  let high = -1e3
  meas tran low min v(vcore) from=2u to=14u
  meas tran high max v(vcore) from=14u to=28u
  if low gt 1e2 or high lt -1e2
    echo "ERROR: load step not measured at vdda $supply V"
    quit 1
  end
  echo "state: vdda $supply V, lowest vcore at exit $&low V, highest at entry $&high V"
  if $supply = 3.0
    let exit_low_vcore_min_v = low
  else
    let exit_vcore_min_v = (low lt exit_vcore_min_v) * low + (low ge exit_vcore_min_v) * exit_vcore_min_v
  end
  let entry_vcore_max_v = (high gt entry_vcore_max_v) * high + (high le entry_vcore_max_v) * entry_vcore_max_v
  let runs = runs + 1
  destroy all
end

* WAKE WITHOUT LOAD
* The wake edge with the core current staying at 10 uA
alter @iload[pwl] = [ 0 10e-6 28e-6 10e-6 ]
foreach supply 3.0 3.3 3.6
  alter vsupply dc=$supply
  tran 2n 8u 0 5n
  let high = -1e3
  meas tran high max v(vcore) from=1u to=8u
  if high lt -1e2
    echo "ERROR: wake without load not measured at vdda $supply V"
    quit 1
  end
  echo "state: vdda $supply V, wake without load, highest vcore $&high V"
  let wake_alone_vcore_max_v = (high gt wake_alone_vcore_max_v) * high + (high le wake_alone_vcore_max_v) * wake_alone_vcore_max_v
  let runs = runs + 1
  destroy all
end

* SINK PUSH
* 0.5 mA pushed into vcore from no load within 1 us. The ringing is taken over the 5 us
* that start 5 us after the push is complete.
alter @vawake[pwl] = [ 0 1 13e-6 1 ]
alter @iload[pwl] = [ 0 0 2e-6 0 3e-6 -0.5e-3 13e-6 -0.5e-3 ]
foreach supply 3.0 3.3 3.6
  alter vsupply dc=$supply
  tran 2n 13u 0 5n
  let high = -1e3
  let late_high = -1e3
  let late_low = 1e3
  meas tran high max v(vcore) from=2u to=13u
  meas tran late_high max v(vcore) from=8u to=13u
  meas tran late_low min v(vcore) from=8u to=13u
  if high lt -1e2 or late_high lt -1e2 or late_low gt 1e2
    echo "ERROR: sink push not measured at vdda $supply V"
    quit 1
  end
  let ringing = (late_high - late_low) * 1e3
  echo "state: vdda $supply V, 0.5 mA push, highest vcore $&high V, late ringing $&ringing mV"
  let sink_vcore_v = (high gt sink_vcore_v) * high + (high le sink_vcore_v) * sink_vcore_v
  let sink_ringing_mv = (ringing gt sink_ringing_mv) * ringing + (ringing le sink_ringing_mv) * sink_ringing_mv
  let runs = runs + 1
  destroy all
end

* SINK LOOP
* Pass off: pgate is held at vdda, where the main loop puts it once vcore is above its
* target, and the push goes into vcore alone. Pass on: pgate is held where it regulates a
* 0.6 mA core, and the core then draws the push less, so the sink takes the push while the
* pass device still conducts, as when the core current falls faster than pgate rises. With
* pgate free, the pushed operating point could settle with both the pass device and the sink
* on, a state the transient never reaches.
save all @n.xdut.xsink.nsg13_hv_nmos[ids] @n.xdut.xpass.nsg13_hv_pmos[ids]
foreach supply 3.3 3.6
  alter vsupply dc=$supply
  foreach pass_on 0 1
    foreach push 0.1e-3 0.5e-3
      alter rhold = 1e15
      if $pass_on = 1
        alter iload dc=0.6e-3
        op
        let pgate_now = v(xdut.pgate)
        set pgate_text = "$&pgate_now"
        destroy all
        alter vhold dc=$pgate_text
        alter rhold = 1
        let core = 0.6e-3 - $push
      else
        alter vhold dc=$supply
        alter rhold = 1
        let core = -$push
      end
      alter iload dc=$&core
      * A lone op can fall back to a transient op that leaves the sink off, so the sink
      * current is checked. With pgate held on, the pass device delivers a little less once
      * vcore rises onto the sink, so the sink takes somewhat less than the push.
      op
      let sink_now = @n.xdut.xsink.nsg13_hv_nmos[ids]
      let vcore_now = v(vcore)
      let pass_now = @n.xdut.xpass.nsg13_hv_pmos[ids]
      if sink_now lt 0.7 * $push
        echo "ERROR: the sink carries $&sink_now A with $push A pushed, pass on $pass_on, vdda $supply V"
        quit 1
      end
      echo "state: vdda $supply V, pass on $pass_on, push $push A, vcore $&vcore_now V, pass $&pass_now A, sink $&sink_now A"
      alter cinject 1e-18
      alter cforce 1
      alter vdrive ac = 0
      alter vforce ac = 1
      ac dec 20 1 1g
      let divider = v(xdut.sense) / v(vcore)
      set divider_plot = $curplot
      alter cinject 1
      alter cforce 1e-18
      alter vdrive ac = 1
      alter vforce ac = 0
      ac dec 20 1 1g
      let loop = -{$divider_plot}.divider * v(vcore) / v(xdut.sense)
      let loop_db = db(loop)
      let loop_phase = 180/pi*cph(loop)
      let unity_hz = -1
      let unity_phase = 1e3
      meas ac unity_hz when loop_db=0 cross=last
      meas ac unity_phase find loop_phase at=unity_hz
      if unity_hz le 0 or unity_phase gt 360
        echo "ERROR: sink loop measure failed, pass on $pass_on, push $push A, vdda $supply V"
        quit 1
      end
      let margin = 180 + unity_phase
      let unity_mhz = unity_hz / 1e6
      echo "state: sink crossover $&unity_mhz MHz, phase margin $&margin deg"
      let sink_phase_margin_deg = (margin lt sink_phase_margin_deg) * margin + (margin ge sink_phase_margin_deg) * sink_phase_margin_deg
      let runs = runs + 1
      alter cinject 1e-18
      alter vdrive ac = 0
      destroy all
    end
  end
end

* CHECKS AND FIGURES
if runs lt 17
  echo "ERROR: only $&runs of 17 runs were made"
  quit 1
end
if exit_vcore_min_v gt 1e2 or exit_low_vcore_min_v gt 1e2 or entry_vcore_max_v lt -1e2 or wake_alone_vcore_max_v lt -1e2
  echo "ERROR: a load step figure was not measured"
  quit 1
end
if sink_vcore_v lt -1e2 or sink_ringing_mv lt -1e2 or sink_phase_margin_deg gt 900
  echo "ERROR: a sink figure was not measured"
  quit 1
end
echo "exit_vcore_min_v = $&exit_vcore_min_v"
echo "exit_low_vcore_min_v = $&exit_low_vcore_min_v"
echo "entry_vcore_max_v = $&entry_vcore_max_v"
echo "wake_alone_vcore_max_v = $&wake_alone_vcore_max_v"
echo "sink_vcore_v = $&sink_vcore_v"
echo "sink_ringing_mv = $&sink_ringing_mv"
echo "sink_phase_margin_deg = $&sink_phase_margin_deg"
quit 0
.endc

.end
