.subckt ovars_level_shifter in sel sel_b vddl vcore vss

* INPUT INVERTER
* twice inv_1, for the edge-lead gates and the hold_b inverter
XIN_N in_b in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XIN_P in_b in vddl vddl sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

* PULL-DOWN GATES
* Each pull-down turns on fast and lets go slowly, so it still holds its node while the other
* side of the latch switches. Without this the falling lat_b edge and the pull-down's own channel
* charge pushed lat about 0.25 V below vss, and the falling input did the same to lat_b.
XHOLD_N hold in vss vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ slow fall, until lat_b is down
XHOLD_P hold in vddl vddl sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XHOLD_B_N hold_b in_b vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ slow fall, until lat is down
XHOLD_B_P hold_b in_b vddl vddl sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

* LATCH
XPD_B lat_b hold_b vss vss sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ beats XPU_B at ss, -20 C, vddl 1.08 V
XPD lat hold vss vss sg13_hv_nmos w=12u l=0.6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ opens fast against the XRDLY path
XPU_B lat_b lat vcore vcore sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, so lat_b falls early in the close edge
XPU lat_r lat_b vcore vcore sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The rise of lat is the close edge, and about 31 kOhm of rppd sets its delay against the gate
* load of lat. A resistor spreads less over the corners than a starved PMOS would.
XRDLY lat_r lat vss rppd w=0.5u l=60u b=0

* WAKE WITH VDDL LOW
* With vddl at 0 V both pull-downs are off. The capacitor drags lat_b up with vcore, so lat
* stays low and the enable comes up open. The long keeper then holds lat low, and it carries
* no current in either settled state.
XCWAKE lat_b vcore cap_cmim w=3u l=3u
XKEEP lat lat_b vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SEL DRIVER
* sel carries 16 switch NMOS gates and wire, 120 to 155 fF from a 1.3 V to a 0.3 V tap
XDRV_N drive_b lat vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ low threshold, so sel closes right after sel_b
XDRV_P drive_b lat vcore vcore sg13_hv_pmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XSEL_N sel drive_b vss vss sg13_hv_nmos w=7u l=0.6u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XSEL_P sel drive_b vcore vcore sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SEL_B DRIVER
* sel_b carries 16 switch PMOS gates and wire, about 45 fF
XSELB_N sel_b lat vss vss sg13_hv_nmos w=1.8u l=0.6u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XSELB_P sel_b lat vcore vcore sg13_hv_pmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ no wider, its overlap couples the fall of lat into sel_b

* EDGE LEAD
* A driver that is turning off still holds its output at the rail, so the charge that its gate
* edge couples into the output would push the enable past vcore or below vss. Each of these
* takes its gate from the 1.2 V input, which leads lat by one stage, and moves the output a
* few mV off the rail before the kick arrives. In a settled state each is off or has no voltage
* across it.
XPULL_SEL sel in_b vss vss sg13_hv_nmos w=2.2u l=0.6u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPULL_SELB sel_b in vss vss sg13_hv_nmos w=0.75u l=0.6u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XPUSH_SEL vcore in sel vss sg13_hv_nmos w=0.75u l=0.6u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XPUSH_SELB vcore in_b sel_b vss sg13_hv_nmos w=0.75u l=0.6u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

.ends ovars_level_shifter
