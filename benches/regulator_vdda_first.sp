ovars_regulator: vdda up before the reference, then the reference up

* SUPPLY AND REFERENCE
* vdda comes up in 1 us with vrefp at 0 V and is held on the floor for 5 us. vrefp then
* comes up in 1 us and is held for 5 us.
vsupply vdda 0 PWL(0 0 1u {vdd})
vreference reference 0 PWL(0 0 6u 0 7u 1.3)
rreference reference vrefp 10

* wake tied to vcore, as in ovars_core
xdut vcore vrefp vcore vdda 0 ovars_regulator

* LOAD
* With the references down, the whole core holds vcore near 0.45 V at fast_hot, the corner with
* the most leakage, where it draws 2 to 4 uA. rload draws 4 uA at 0.41 V, so it bounds the core,
* and unlike a current source it does not pull vcore below vss before vdda is up.
rload vcore 0 100k
cload vcore 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* EVERY HV DEVICE OF THE EXPANDED NETLIST
* A save made inside a sourced script is dropped, so the script only sets hv_nodes.
listing e > regulator_vdda_first.lis
shell env PYTHONPATH=$ROOT python3 -m ovarsmeas.devices nodes regulator_vdda_first.lis hv_nodes.cir
source hv_nodes.cir
save $hv_nodes vcore vdda vrefp

* The post step refuses a written step above 1 ns anywhere in the run.
tran 1n 12u 0 1n
wrdata regulator_vdda_first.dat all

* SENTINELS
let rail_floor = -1e3
let rail_peak = -1e3
let rail_end = -1e3

* FLOOR AND START-UP PEAK
meas tran rail_floor find v(vcore) at=6u
meas tran rail_peak max v(vcore) from=6u to=12u
meas tran rail_end find v(vcore) at=12u
if rail_floor lt -1e2 or rail_peak lt -1e2 or rail_end lt -1e2
  echo "ERROR: a vcore figure was not measured"
  quit 1
end
echo "vcore_first_floor_v = $&rail_floor"
echo "vcore_first_peak_v = $&rail_peak"
echo "vcore_first_end_v = $&rail_end"
quit 0
.endc

.end
