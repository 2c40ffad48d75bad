ovars_buffer DC transfer in unity gain from 0.3 to 1.3 V

* SUPPLY, CORE RAIL AND BIAS
Vdda vdda 0 {vdd}
Vrefp vrefp_src 0 1.3
Rrefp vrefp_src vrefp 10
Xreg vcore vrefp vcore vdda 0 ovars_regulator
Xbias vbp vcore 0 ovars_bias

* BUFFER
Vin inp 0 0.8
Xbuf inp out out vbp vcore 0 ovars_buffer
Cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(out)
dc Vin 0.3 1.3 5m
let vout = v(out)
wrdata buffer_dc.dat vout
.endc
.end
