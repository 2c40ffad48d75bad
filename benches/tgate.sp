ovars_tgate on-resistance at 0.3, 0.8 and 1.3 V
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Va a 0 0.3
Ib 0 b 10u
Xdut a b en en_b vdda 0 ovars_tgate
.control
set num_threads=1

* ON-RESISTANCE
foreach level 0.3 0.8 1.3
  alter Va dc=$level
  op
  let ron = (v(b) - v(a)) / 10u / 1k
  echo "ron_kohm = $&ron"
end
.endc
.end
