ovars_bias start-up from a 1 us supply ramp

* SUPPLY AND REFERENCE RAMP
* vdda and vrefp rise together in 1 us, an order that the datasheet allows. The bias sits on
* vcore, which follows the later of the two.
vramp ramp 0 dc {vdd} pwl(0 0 1u {vdd})
rsource ramp vdda 1
vrefp vrefp_src 0 dc 1.3 pwl(0 0 1u 1.3)
rrefp vrefp_src vrefp 10
xreg vcore vrefp vcore vdda 0 ovars_regulator
vbiassupply vcore vcore_bias 0

xbias vbp vcore_bias 0 ovars_bias

* BUFFER LOAD
* The buffer follows a 0.8 V input from the same rail.
vin in_src 0 dc 0.8
rin in_src in 8k
xbuf in out out vbp vcore 0 ovars_buffer
cload out 0 2p

* MEASURING UNIT
* The 1.5 V drain source ramps with the supplies, so the unit never sees reverse bias.
xmeasure drain vbp vcore vcore sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vammeter drain sink 0
vsink sink 0 dc 1.5 pwl(0 0 1u 1.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUNNING STATE AT FULL SUPPLY
op
let final = i(vammeter)
if final < 1u
  echo "ERROR: operating point has no bias current, the running state was not found"
  quit 1
end

* RAMP
tran 2n 3u
let current_at_3us = -1
meas tran current_at_3us find i(vammeter) at=3u
if current_at_3us < 0
  echo "ERROR: no bias current at 3 us"
  quit 1
end
let vcore_peak = -1
meas tran vcore_peak max v(vcore) from=0 to=3u
if vcore_peak < 0
  echo "ERROR: no vcore peak"
  quit 1
end
wrdata startup.dat i(vammeter) v(vdda) v(vcore)

* FIGURES
setplot op1
let error = abs(tran1.current_at_3us - final) / final * 100
let final_ua = final * 1e6
let supply_ua = i(vbiassupply) * 1e6
let injector_na = @n.xbias.xms3.nsg13_hv_nmos[ids] * 1e9
let sense_na = @n.xbias.xms1.nsg13_hv_pmos[ids] * 1e9
echo "bias_error_pct = $&error"
echo "bias_current_ua = $&final_ua"
echo "startup_current_na = $&injector_na"
echo "startup_sense_na = $&sense_na"
echo "bias_supply_ua = $&supply_ua"
let vcore_peak_v = tran1.vcore_peak
echo "vcore_peak_v = $&vcore_peak_v"
.endc

.end
