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
* wide enough that the resistor below sets the rise of lat
XPU lat_r lat_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wider than XPU_B, since it pulls lat up through XRDLY

* The rise of lat is the close edge, and about 41 kOhm of rppd sets its delay against the
* gate load of lat. A resistor spreads less over the corners than a starved PMOS would. It also
* limits the fight on the open edge, which keeps that edge fast.
XRDLY lat_r lat vss rppd w=0.5u l=80u b=0

* WAKE WITH VDDL LOW
* With vddl at 0 V both pull-downs are off. The capacitor drags lat_b up with vdda, so lat
* stays low and the enable comes up open. The long keeper then holds lat low, and it carries
* no current in either settled state.
XCWAKE lat_b vdda cap_cmim w=3u l=3u
XKEEP lat lat_b vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SEL DRIVER
* strong pull-up for the open edge, weak pull-down because that edge closes
XDRV_N drive_b lat vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDRV_P drive_b lat vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 16 switch NMOS gates and wire, about 110 fF
XSEL_N sel drive_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSEL_P sel drive_b vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SEL_B DRIVER
* 16 switch PMOS gates and wire, about 60 fF, with the strong side on the open edge
XSELB_N sel_b lat vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSELB_P sel_b lat vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends ovars_level_shifter
