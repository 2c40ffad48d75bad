ovars_tgate on-resistance at 0.3, 0.8 and 1.3 V

* CORE RAIL
* The regulator carries the core's 0.6 mA, and the enable sits 100 mV under vcore, the deepest
* droop that a code change may cause, so the switch is judged at the lowest rail.
Vdda vdda 0 {vdd}
Vrefp vrefp_src 0 1.3
Rrefp vrefp_src vrefp 10
Xreg vcore vrefp vcore vdda 0 ovars_regulator
Iload vcore 0 0.6m
Een en_rail 0 vcore 0 1
Vdroop en_rail en 0.1

Venb en_b 0 0
Va a 0 0.3
Ib 0 b 10u
Xdut a b en en_b vcore 0 ovars_tgate

.control
set num_threads=1

* ON-RESISTANCE
foreach level 0.3 0.8 1.3
  alter Va dc=$level
  op
  let ron = (v(b) - v(a)) / 10u / 1k
  echo "ron_kohm = $&ron"
end
let gate_v = v(en)
echo "gate_v = $&gate_v"
.endc
.end
