ovars_core error at code 128, one mismatch sample
.include $ROOT/circuits/ovars_row_select.spice
.include $ROOT/circuits/ovars_col_select.spice
.include $ROOT/circuits/ovars_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrefp vrefp_src 0 1.3
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.3
Rrefn vrefn_src vrefn 10

* CODE 128 FROM TIE CELLS
XHIROW row8 vddl 0 sg13g2_tiehi
XHICOL col0 vddl 0 sg13g2_tiehi
XLOROW0 row0 vddl 0 sg13g2_tielo
XLOROW1 row1 vddl 0 sg13g2_tielo
XLOROW2 row2 vddl 0 sg13g2_tielo
XLOROW3 row3 vddl 0 sg13g2_tielo
XLOROW4 row4 vddl 0 sg13g2_tielo
XLOROW5 row5 vddl 0 sg13g2_tielo
XLOROW6 row6 vddl 0 sg13g2_tielo
XLOROW7 row7 vddl 0 sg13g2_tielo
XLOROW9 row9 vddl 0 sg13g2_tielo
XLOROW10 row10 vddl 0 sg13g2_tielo
XLOROW11 row11 vddl 0 sg13g2_tielo
XLOROW12 row12 vddl 0 sg13g2_tielo
XLOROW13 row13 vddl 0 sg13g2_tielo
XLOROW14 row14 vddl 0 sg13g2_tielo
XLOROW15 row15 vddl 0 sg13g2_tielo
XLOCOL1 col1 vddl 0 sg13g2_tielo
XLOCOL2 col2 vddl 0 sg13g2_tielo
XLOCOL3 col3 vddl 0 sg13g2_tielo
XLOCOL4 col4 vddl 0 sg13g2_tielo
XLOCOL5 col5 vddl 0 sg13g2_tielo
XLOCOL6 col6 vddl 0 sg13g2_tielo
XLOCOL7 col7 vddl 0 sg13g2_tielo
XLOCOL8 col8 vddl 0 sg13g2_tielo
XLOCOL9 col9 vddl 0 sg13g2_tielo
XLOCOL10 col10 vddl 0 sg13g2_tielo
XLOCOL11 col11 vddl 0 sg13g2_tielo
XLOCOL12 col12 vddl 0 sg13g2_tielo
XLOCOL13 col13 vddl 0 sg13g2_tielo
XLOCOL14 col14 vddl 0 sg13g2_tielo
XLOCOL15 col15 vddl 0 sg13g2_tielo

Xdut row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vrefp vrefn out vddl vdda 0 ovars_core
Cload out 0 2p

* SOLVER
* This .op needs about 1,000 iterations of dynamic gmin stepping, and KLU factors the matrix of
* the core with its extracted matrix about seven times as fast as the default solver.
.option klu

.control
set num_threads=1
op

* RUNNING STATE
* A failed .op falls back to a transient one, which can leave the bias off or a latch half-way,
* so the rail, both bias blocks and the two closed enables are checked before the figure.
let rail = v(xdut.vcore)
let running = (rail gt 2.8) and (rail lt 3.1) and (v(xdut.xbias.vbn) gt 0.4) and (v(xdut.xreg.bias_n) gt 0.4)
let closed = (v(xdut.rsel8) gt 0.9 * rail) and (v(xdut.rsel_b8) lt 0.1 * rail) and (v(xdut.csel0) gt 0.9 * rail) and (v(xdut.csel_b0) lt 0.1 * rail)
if running = 0 or closed = 0
  echo "ERROR: the core is not in its running state at code 128"
  print v(xdut.vcore) v(xdut.xbias.vbn) v(xdut.xreg.bias_n) v(xdut.rsel8) v(xdut.rsel_b8) v(xdut.csel0) v(xdut.csel_b0)
  quit 1
end

* ideal tap 128 of the bench references is 0.8 V, and the LSB is 1 V / 256
let error_lsb = (v(out) - 0.8) * 256
echo "error_lsb = $&error_lsb"
.endc
.end
