ovars_buffer loop gain with the 2 pF load, output at 0.3, 0.8 and 1.3 V

* SUPPLY, CORE RAIL AND BIAS
vdda vdda 0 {vdd}
vrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 10
xreg vcore vrefp vcore vdda 0 ovars_regulator
vmeter vcore buffer_supply 0
xbias vbp vcore 0 ovars_bias

* BUFFER
vlevel level 0 0.8
rsource level inp 8k
csource inp 0 150f
xdut inp inn out vbp buffer_supply 0 ovars_buffer
cload out 0 2p

* LOOP BREAK
* The inductor closes the unity-gain loop at DC and opens it for AC, and the capacitor
* injects the AC test signal at inn.
lbreak out inn 1e6
cinject drive inn 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach level 0.3 0.8 1.3
  alter vlevel dc=$level
  op

  * saturation margin
  let margin = vector(7)
  let margin[0] = @n.xdut.xtail.nsg13_hv_pmos[vsat]
  let margin[1] = @n.xdut.xinn.nsg13_hv_pmos[vsat]
  let margin[2] = @n.xdut.xinp.nsg13_hv_pmos[vsat]
  let margin[3] = @n.xdut.xdiode.nsg13_hv_nmos[vsat]
  let margin[4] = @n.xdut.xmirror.nsg13_hv_nmos[vsat]
  let margin[5] = @n.xdut.xdriver.nsg13_hv_nmos[vsat]
  let margin[6] = @n.xdut.xload.nsg13_hv_pmos[vsat]
  let sat_margin_mv = vecmin(margin)*1e3
  let buffer_current_ua = i(vmeter)*1e6
  echo output_level_v = $level
  echo sat_margin_mv = $&sat_margin_mv
  if $level = 0.8
    echo buffer_current_ua = $&buffer_current_ua
  end

  ac dec 50 1 1g
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * A failed measure keeps the value of the level before, so each one starts from a
  * value that no measure can return and is checked before anything is printed.
  let unity_gain_hz = -1
  let loop_phase_deg = 1000
  meas ac unity_gain_hz when loop_db=0
  meas ac loop_phase_deg find loop_phase at=unity_gain_hz
  if unity_gain_hz <= 0 | loop_phase_deg > 360
    echo loop: measure failed at output $level V
    quit 1
  end

  let phase_margin_deg = 180 + loop_phase_deg
  let gbw_mhz = unity_gain_hz/1e6
  let dc_gain_db = loop_db[0]
  if $level = 0.8
    wrdata loop.dat loop_db loop_phase
  end
  echo phase_margin_deg = $&phase_margin_deg
  echo gbw_mhz = $&gbw_mhz
  echo dc_gain_db = $&dc_gain_db
  destroy all
end

quit 0
.endc

.end
