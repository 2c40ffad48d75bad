ovars_core output noise at code 128, 1 Hz to 1 MHz
.include $ROOT/circuits/ovars_row_select.spice
.include $ROOT/circuits/ovars_col_select.spice
.include $ROOT/circuits/ovars_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
* ngspice's .noise stops with a misleading convergence error when its input source has no
* AC value, so Vrefp carries ac 1. The output noise does not depend on it.
Vrefp vrefp_src 0 1.3 ac 1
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

.control
set num_threads=1
noise v(out) Vrefp dec 20 1 1meg

* TAP CHECK
* A dead buffer or a wrong tap is quiet too, so the output must sit within 8 LSB of the
* ideal tap 128 (0.8 V) before a noise figure is given. .noise solves its own operating point,
* which takes about 1,000 iterations of gmin stepping, so the output is read from it as the
* drain voltage of the output NMOS (source on vss) rather than from a second .op.
let out_op = @n.xdut.xbuf.xdriver.nsg13_hv_nmos[vds]
let tap_error_lsb = abs(out_op - 0.8) * 256
if tap_error_lsb > 8
  echo "ERROR: output is $&tap_error_lsb LSB from tap 128, so the core is not working"
  quit 1
end

setplot noise2
let out_uvrms = onoise_total * 1e6
echo "out_uvrms = $&out_uvrms"
.endc
.end
