.subckt ovars_level_shifter in sel sel_b vddl vdda vss

* INPUT INVERTER
* twice inv_1, so in_b reaches the 8 um pull-down quickly at 1.08 V
XIN_N in_b in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XIN_P in_b in vddl vddl sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u

* LATCH
* pull-downs see only vddl, sized to beat the pull-ups at ss, -20 C, vddl 1.08 V, vdda 3.6 V
XPD_B lat_b in vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPD lat in_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* weak, so the close edge wins against it at the slow crossing
XPU_B lat_b lat vdda vdda sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPU lat_r lat_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wider than XPU_B, since it pulls lat up through XRDLY

* The rise of lat is the close edge, and about 54 kOhm of rppd sets its delay against the
* gate load of lat. A resistor spreads less over the corners than a starved PMOS would. It also
* limits the fight on the open edge, which keeps that edge fast.
XRDLY lat_r lat vss rppd w=0.5u l=104u b=0  $ leaves about 0.3 ns to both the close limit (ss, 85 C) and the gap limit (ff, 85 C)

* WAKE WITH VDDL LOW
* With vddl at 0 V both pull-downs are off. The capacitor drags lat_b up with vdda, so lat
* stays low and the enable comes up open. The long keeper then holds lat low, and it carries
* no current in either settled state.
XCWAKE lat_b vdda cap_cmim w=3u l=3u
XKEEP lat lat_b vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SEL DRIVER
* sel carries 16 switch NMOS gates and wire, 120 to 155 fF from a 1.3 V to a 0.3 V tap
XDRV_N drive_b lat vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ lets sel close right after sel_b
XDRV_P drive_b lat vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ open edge, into both sel gates
XSEL_N sel drive_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ opens the line within 0.3 ns of drive_b
XSEL_P sel drive_b vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ closes the line within 0.1 ns of sel_b

* SEL_B DRIVER
* sel_b carries 16 switch PMOS gates and wire, about 45 fF
XSELB_N sel_b lat vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ close edge, slow is fine
XSELB_P sel_b lat vdda vdda sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ no wider, its overlap couples the fast fall of lat into sel_b

* EDGE LEAD
* A driver that is turning off still holds its output at the rail, so the charge that its gate
* edge couples into the output would push the enable past vdda or below vss. Each of these
* takes its gate from the 1.2 V input, which leads lat by one stage, and moves the output a
* few mV off the rail before the kick arrives. In a settled state each is off or has no voltage
* across it.
XPULL_SEL sel in_b vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ against the 5 um XSEL_P, with in_b at 1.08 V
XPULL_SELB sel_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ against XSELB_P, lat rises slowly
XPUSH_SEL vdda in sel vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ against XSEL_N, drive_b falls slowly
XPUSH_SELB vdda in_b sel_b vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ against XSELB_N

.ends ovars_level_shifter
