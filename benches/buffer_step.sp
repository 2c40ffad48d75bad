ovars_buffer full-scale steps from the tap source impedance into 2 pF

* SUPPLY AND CORE RAILS
* Each copy of the buffer and bias runs from a regulator of its own, as in ovars_core, so each
* rail carries the load that it carries in the DAC.
Vdda vdda 0 {vdd}
Vrefp vrefp_src 0 1.3
Rrefp vrefp_src vrefp 10
Xreg_rise rise_vcore vrefp rise_vcore vdda 0 ovars_regulator
Xreg_fall fall_vcore vrefp fall_vcore vdda 0 ovars_regulator
Voff off 0 0
Vfar far 0 0.8

* RISING STEP, TAP 0 TO TAP 255
* Tap 255 sees one unit to vrefp in parallel with the rest of the ladder, 946 ohm at typical.
* The value is kept at every corner, because the resistor corners move it by about 10 %, which
* is small beside the two switches.
* One closed row switch leads to the column bus and one closed column switch to vtap. The open
* switches on the bus and on vtap are drawn as in the selectors, with their far sides at
* mid-scale, and the wire estimates of ovars_core (bus 40 fF, vtap 60 fF) are added.
Vrise rise_src 0 PWL(0 0.3 20n 0.3 20.1n 1.29609375)
Rrise rise_src rise_tap 946
XRrise rise_tap rise_bus rise_vcore off rise_vcore 0 ovars_tgate
CWrise_bus rise_bus 0 40f
XRrise_off1 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off2 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off3 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off4 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off5 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off6 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off7 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off8 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off9 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off10 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off11 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off12 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off13 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off14 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XRrise_off15 far rise_bus off rise_vcore rise_vcore 0 ovars_tgate
XCrise rise_bus rise_vtap rise_vcore off rise_vcore 0 ovars_tgate
CWrise_vtap rise_vtap 0 60f
XCrise_off1 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off2 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off3 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off4 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off5 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off6 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off7 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off8 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off9 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off10 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off11 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off12 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off13 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off14 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
XCrise_off15 far rise_vtap off rise_vcore rise_vcore 0 ovars_tgate
Xbias_rise rise_vbp rise_vcore 0 ovars_bias
Xbuf_rise rise_vtap rise_out rise_out rise_vbp rise_vcore 0 ovars_buffer
Cload_rise rise_out 0 2p

* FALLING STEP, TAP 255 TO TAP 0
* Tap 0 is vrefn itself, 10 ohm from the bench reference in parallel with the whole ladder.
Vfall fall_src 0 PWL(0 1.29609375 20n 1.29609375 20.1n 0.3)
Rfall fall_src fall_tap 10
XRfall fall_tap fall_bus fall_vcore off fall_vcore 0 ovars_tgate
CWfall_bus fall_bus 0 40f
XRfall_off1 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off2 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off3 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off4 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off5 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off6 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off7 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off8 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off9 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off10 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off11 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off12 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off13 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off14 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XRfall_off15 far fall_bus off fall_vcore fall_vcore 0 ovars_tgate
XCfall fall_bus fall_vtap fall_vcore off fall_vcore 0 ovars_tgate
CWfall_vtap fall_vtap 0 60f
XCfall_off1 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off2 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off3 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off4 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off5 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off6 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off7 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off8 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off9 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off10 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off11 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off12 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off13 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off14 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
XCfall_off15 far fall_vtap off fall_vcore fall_vcore 0 ovars_tgate
Xbias_fall fall_vbp fall_vcore 0 ovars_bias
Xbuf_fall fall_vtap fall_out fall_out fall_vbp fall_vcore 0 ovars_buffer
Cload_fall fall_out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rise_src rise_out fall_src fall_out
* ngspice holds every step at the print step unless a largest step is given. 0.2 ns gives the
* settling times of a 0.1 ns run within 0.05 ns, in about a third of the time.
tran 0.05n 175n 0 0.2n
wrdata buffer_step.dat v(rise_src) v(rise_out) v(fall_src) v(fall_out)
.endc
.end
