.subckt ovars_regulator vcore vrefp wake vdda vss

* BIAS
* Self-biased mirror with K = 4, set by xbias_r to about 0.5 uA a unit.
xbias_p1 bias_n vbp vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror unit, long L for a VSG near 1 V
xbias_p2 vbp vbp vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_n1 bias_n bias_n vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong inversion keeps bias_n high, so xbias_p1 stays below 3.3 V VDS
xbias_n2 vbp bias_n bias_r vss sg13_hv_nmos w=4u l=8u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ K = 4
xbias_r1 bias_r bias_mid vss rppd w=0.5u l=280u b=0
xbias_r2 bias_mid vss vss rppd w=0.5u l=280u b=0

* START-UP
* The pull-up is split in two, so that neither half holds the whole vdda once xstart_off
* has pulled kick to vss.
xstart_up1 kick_mid bias_n vdda vdda sg13_hv_pmos w=0.2u l=50u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ about 0.1 uA with bias_n low
xstart_up2 kick bias_n kick_mid kick_mid sg13_hv_pmos w=0.2u l=50u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xstart_off kick bias_n vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_inject vbp kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_cap vdda kick cap_cmim w=7u l=7u $ lifts kick with a vdda ramp

* LEVELS FROM THE BIAS
* vstack sets the floor of vcore. follow carries a standing current,
* so that the follower drain stays off vss when pgate reaches vdda.
xstack_p vstack vbp vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstack_n1 vstack vstack stack_mid vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack_n2 stack_mid stack_mid vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstand_p follow vbp vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ERROR AMPLIFIER
* Symmetrical OTA with a PMOS pair, so the input range reaches vss. The wells sit on vdda,
* and their body effect keeps the tail source below 3.3 V VDS with both inputs at vss.
xtail tail vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two units
xin_fb left fb tail vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ weak inversion for gm
xin_ref right vrefp tail vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xload_left left left vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gates keep the mirror poles near 50 MHz
xload_right right right vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xturn mirror right vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xturn_p mirror mirror vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p drive mirror vdda vdda sg13_hv_pmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ K = 3
xout_n drive left vss vss sg13_hv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* The clamp holds drive about 0.4 V below vdda when the amplifier is driven to its top
* (sink and floor states), so xout_n and the follower stay below 3.3 V VDS. It is off
* in regulation, where drive stays 0.8 V or more below vdda.
xclamp vss vbp drive drive sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* SLEW BOOST
* The amplifier alone moves lag at about 0.18 V/us. xboost_sense draws 1.5 times the right
* branch current against one unit, so boost_sense rises once fb is about 25 mV below vrefp
* (vcore about 60 mV low, at start-up or a load step), and xboost then pulls lag down with
* about 15 uA. It stays off in regulation. xboost_cascode keeps xboost_up below 3.3 V VDS,
* and the diode pair holds boost_sense near 1.1 V. lag follows a vdda ramp through xlag_c,
* so xboost_cascode_n holds xboost's drain near 1 V and takes the rest of lag itself.
xboost_up boost_top vbp vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
xboost_cascode boost_sense vstack boost_top vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost_sense boost_sense right vss vss sg13_hv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 times xload_right, far enough from one unit to stay off with mirror mismatch
xboost_diode1 boost_sense boost_sense boost_mid vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost_diode2 boost_mid boost_mid vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost_cascode_n lag vstack boost_drain vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xboost boost_drain boost_sense vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L against an overshoot once it lets go

* WAKE
* At power-down exit the core current returns within 0.5 us, faster than the loop can move
* lag. The rising wake edge lifts wake_kick through xwake_c, and until xwake_reset has
* drained it (about 1 us) xwake_limit pulls about 8 uA from lag through xboost_cascode_n, so
* lag is on its way before the current arrives. The pull is sized so that vcore stays below
* 3.05 V if the current never comes. The falling edge drives wake_kick below vss, where the
* drain junctions clamp it. Nothing here conducts in steady state.
xwake_c wake wake_kick cap_cmim w=13u l=13u $ about 0.25 pF
xwake_reset wake_kick bias_n vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit sets the pulse length
xwake_switch boost_drain wake_kick wake_limit vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwake_limit wake_limit bias_n vss vss sg13_hv_nmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 16 bias units, the pull current

* LAG NETWORK
* The DC gain is needed only at low frequency. Above the zero, xlag_r sets the mid-band gain,
* which holds vcore against the code-dependent core current (about 20 uA) for the microseconds
* that the lag node takes to follow. The zero (about 75 kHz) lies below the no-load crossover
* of about 0.45 MHz.
xlag_r drive lag vss rppd w=0.5u l=216u b=0 $ 432 squares, about 112 kOhm
xlag_c vdda lag vdda vdda sg13_hv_pmos w=200u l=20u ng=10 as=44p ad=38p ps=244.4u pd=203.8u $ 4,000 um2, about 19 pF

* FLOOR
* Follower from vdda that holds vcore about one VGS below vstack while vrefp is low, and
* is off once the loop holds vcore above it.
xfloor vdda vstack vcore vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRACKING FLOOR
* While the loop is still coming up with vdda and vrefp together, the switch PMOS gates and
* wells sit on vcore below taps near vrefp and would conduct from the ladder. xtrack_p lifts
* track one VSG above vrefp, and xtrack_n holds vcore near vrefp from it. Both are off in
* regulation, where vcore sits at 2.3 times vrefp.
xtrack_src track vbp vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half a bias unit, for the 20 uA budget
xtrack_p vss vrefp track track sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrack_n vdda track vcore vss sg13_hv_nmos w=20u l=0.6u ng=2 as=4.3p ad=3.4p ps=27.16u pd=20.68u $ carries the core's start-up current with a small VGS

* GATE DRIVER
* Source follower, so the pass gate pole stays far above the crossover.
xsource pgate vbp vdda vdda sg13_hv_pmos w=7u l=4u ng=7 as=1.5p ad=1.3p ps=11.5u pd=9.9u $ seven units, about 3 uA
xfollow follow drive pgate pgate sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ wide for a low VSG, so pgate reaches about 0.8 V in dropout
xfollow_n follow follow vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PASS DEVICE
* xpass_c moves pgate with vcore at a code change, so the pass device answers the first
* nanoseconds of a droop before the amplifier can. Against about 0.3 pF of pass gate it
* couples over 90 % of the droop, and the follower lets go of it within about 30 ns.
xpass_c vcore pgate cap_cmim w=51u l=51u $ about 4 pF
xpass vcore pgate vdda vdda sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u $ 60 mV at 0.6 mA, ss, 85 C, with pgate at its lowest

* DIVIDER
* vcore is 16/7 of vrefp at fb and 2.33 times vrefp at sense, where the sink takes over.
* xdiv_speedup matches the top string to the gates and the string capacitance below fb.
* Without it the tap lags vcore by about 40 ns and the loop rings near 8 MHz.
xdiv_speedup vcore fb cap_cmim w=10u l=10u $ about 150 fF, flat to 10 MHz with the gates and the string's own capacitance
xdiv_top1 vcore div1 vss rppd w=0.5u l=100u b=0
xdiv_top2 div1 div2 vss rppd w=0.5u l=100u b=0
xdiv_top3 div2 div3 vss rppd w=0.5u l=100u b=0
xdiv_top4 div3 div4 vss rppd w=0.5u l=100u b=0
xdiv_top5 div4 div5 vss rppd w=0.5u l=100u b=0
xdiv_top6 div5 div6 vss rppd w=0.5u l=100u b=0
xdiv_top7 div6 div7 vss rppd w=0.5u l=100u b=0
xdiv_top8 div7 div8 vss rppd w=0.5u l=100u b=0
xdiv_top9 div8 fb vss rppd w=0.5u l=100u b=0
xdiv_mid fb sense vss rppd w=0.5u l=12u b=0
xdiv_bot1 sense div10 vss rppd w=0.5u l=88u b=0
xdiv_bot2 div10 div11 vss rppd w=0.5u l=100u b=0
xdiv_bot3 div11 div12 vss rppd w=0.5u l=100u b=0
xdiv_bot4 div12 div13 vss rppd w=0.5u l=100u b=0
xdiv_bot5 div13 div14 vss rppd w=0.5u l=100u b=0
xdiv_bot6 div14 div15 vss rppd w=0.5u l=100u b=0
xdiv_bot7 div15 vss vss rppd w=0.5u l=100u b=0

* SINK
* Second OTA on the sense tap. Its output is the sink gate, which stays just below the sink's
* threshold while vcore is below about 3.02 V. The 50 mV to the main loop's target is about
* four sigma of the two amplifiers' random offsets, so the sink does not fight the pass
* device. Its tail runs from vcore, so the sink stays off on the floor, where sense already
* sits above a low vrefp.
xsink_tail sink_tail vss vcore vcore sg13_hv_pmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about 2.4 uA at vcore 3 V
* On the floor the tail barely conducts, and the drain leakage of the wide tail pulled
* sink_tail to -3.7 V while vrefp rose after vdda. xsink_floor holds it within a VGS of vss.
xsink_floor sink_tail vss vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_in sink_left sense sink_tail vdda sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_ref sink_gate vrefp sink_tail vdda sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_load sink_left sink_left vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_mirror sink_fold sink_left vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_c vss sink_gate vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink vcore sink_gate vss vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 0.5 mA at about 1.1 V of gate

* Sink gate floor. From vss the sink gate would need 0.5 V of slew before the sink conducts,
* and vcore would rise far above the threshold meanwhile. xsink_keep therefore holds
* sink_gate one replica VGS above vss while the OTA pulls it down, so the idle sink carries
* about 0.5 uA (0.8 uA at fast_hot) and conducts after a few tens of mV.
xsink_hold_p sink_hold vbp vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half a bias unit
xsink_rep1 sink_hold sink_hold sink_rep vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of xsink_keep
xsink_rep2 sink_rep sink_rep vss vss sg13_hv_nmos w=16u l=0.6u ng=4 as=4.2p ad=3.0p ps=24.9u pd=16.6u $ same width as xsink
xsink_keep vcore sink_hold sink_gate vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink compensation. xsink_cc splits the sink gate pole from the pole of vcore as a Miller
* capacitor would, but it feeds vcore back into sink_fold, the low-impedance source of
* xsink_casc, instead of onto the sink gate. The gate then carries only its own capacitance and
* follows the OTA within tens of nanoseconds when current is pushed into vcore.
xsink_casc sink_gate sink_hold sink_fold vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate on the replica stack
xsink_cc vcore sink_fold cap_cmim w=18u l=18u $ about 0.49 pF

* While vcore sits on its floor the sink OTA is starved, and xsink_cc would carry sink_fold up
* with vcore and cut off xsink_casc as vrefp comes up. xsink_fold_clamp holds sink_fold within
* about one |VTp| of vss. xsink_lift lifts the sink gate while vcore rises at several V/us, as
* it does when vrefp comes up after vdda, where vcore otherwise overshot to 3.13 V at ss, -20 C.
xsink_fold_clamp vss vss sink_fold sink_fold sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a few nA in regulation
xsink_lift vcore sink_gate cap_cmim w=3u l=3u $ about 15 fF

* DECOUPLING
xdecap vss vcore vss vss sg13_hv_nmos w=1320u l=10u ng=132 as=253.8p ad=250.8p ps=1390.76u pd=1370.16u $ 13,200 um2, about 60 pF, 2.9 pC code change with under 100 mV droop

.ends ovars_regulator
