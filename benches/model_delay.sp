ovars_logic and one level shifter: code edge to the closing enable

.include $ROOT/circuits/ovars_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND CORE RAIL
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vrefp vrefp_src 0 1.3
Rrefp vrefp_src vrefp 10
Xreg vcore vrefp vcore vdda 0 ovars_regulator
Vtap tap 0 0.3

* CLOCK, RESET AND CODE
* Reset is let go at 20 ns and the register leaves reset after the edges at 50 and 150 ns, so
* the edge at 250 ns takes code 255 from the reset code 0.
Vclk clk_src 0 PULSE(0 {vddl} 49.75n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 20n 0 20.5n {vddl})
Rrst rst_src rst_n 100
Vcode code_src 0 PWL(0 0 200n 0 200.5n {vddl})
Rd0 code_src d0 100
Rd1 code_src d1 100
Rd2 code_src d2 100
Rd3 code_src d3 100
Rd4 code_src d4 100
Rd5 code_src d5 100
Rd6 code_src d6 100
Rd7 code_src d7 100

Xlogic clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vddl 0 ovars_logic

* ROW 15 ENABLE
* Code 255 closes row 15. Its enable line carries 16 switch gates and 30 fF of wire on each
* output, as in the level shifter bench, with the switches at the bottom tap.
Xshift row15 sel sel_b vddl vcore 0 ovars_level_shifter
Cwire_sel sel 0 30f
Cwire_sel_b sel_b 0 30f
Xsw0 tap tap sel sel_b vcore 0 ovars_tgate
Xsw1 tap tap sel sel_b vcore 0 ovars_tgate
Xsw2 tap tap sel sel_b vcore 0 ovars_tgate
Xsw3 tap tap sel sel_b vcore 0 ovars_tgate
Xsw4 tap tap sel sel_b vcore 0 ovars_tgate
Xsw5 tap tap sel sel_b vcore 0 ovars_tgate
Xsw6 tap tap sel sel_b vcore 0 ovars_tgate
Xsw7 tap tap sel sel_b vcore 0 ovars_tgate
Xsw8 tap tap sel sel_b vcore 0 ovars_tgate
Xsw9 tap tap sel sel_b vcore 0 ovars_tgate
Xsw10 tap tap sel sel_b vcore 0 ovars_tgate
Xsw11 tap tap sel sel_b vcore 0 ovars_tgate
Xsw12 tap tap sel sel_b vcore 0 ovars_tgate
Xsw13 tap tap sel sel_b vcore 0 ovars_tgate
Xsw14 tap tap sel sel_b vcore 0 ovars_tgate
Xsw15 tap tap sel sel_b vcore 0 ovars_tgate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk row15 sel sel_b vcore
* The largest step keeps the quiet stretches cheap. Larger ones made the run slower, because
* ngspice then failed to converge at the edges and cut the step back many times.
tran 0.05n 265n 0 1n
wrdata model_delay.dat v(clk) v(row15) v(sel) v(sel_b) v(vcore)
.endc
.end
