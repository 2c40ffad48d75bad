.subckt ovars_bias vbp vcore vss

* PMOS CORE AND NMOS MIRROR
xmp1 vbp vbp vcore vcore sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; mirror unit, reference diode
xmp2 vbn vbp degen vcore sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u   ; four units, K = 4
xmn1 vbp vbn vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u      ; long L against the 1.3 V Vds step
xmn2 vbn vbn vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u      ; matches xmn1

* DEGENERATION RESISTOR
* Four rppd segments of 13.5 squares, 14.2 kOhm with heads, set 10 uA per branch at typical.
xr1 vcore r1 vss rppd w=2u l=27u b=0
xr2 r1 r2 vss rppd w=2u l=27u b=0
xr3 r2 r3 vss rppd w=2u l=27u b=0
xr4 r3 degen vss rppd w=2u l=27u b=0

* START-UP
* kick is high only while vbn is low, and xms3 then pulls vbp down. Once the core runs,
* xms2 sinks several times the xms1 current and holds kick within a few tens of mV of vss.
* Note that .op finds the running state even without xms3, while a ramp then leaves the core
* off at tt and ss. Only the ramp shows that the start-up works.
xms1 kick vbn vcore vcore sg13_hv_pmos w=0.2u l=100u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  ; about 0.1 uA, small gate charge
xms2 kick vbn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 1/8 of xmn2
xms3 vbp kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; injector
* Without xck, kick lags a 1 us ramp and the core starts only after the ramp has ended.
* xck lifts kick with vcore, so the injector already acts during the ramp.
xck vcore kick cap_cmim w=7u l=7u                                                             ; about 75 fF, far above the kick node's own load

.ends
