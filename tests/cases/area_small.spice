* two subcircuits, only the second is measured

.subckt other a b
xbig a b a a sg13_hv_nmos w=1000u l=10u ng=100
.ends other

.subckt small in out vdd vss
* amplifier
xn out in vss vss sg13_hv_nmos w=4u l=0.6u ng=2 as=0.9p ad=0.76p ps=5.9u pd=3.52u $ two fingers, 4 um in all
xp out in vdd vdd sg13_hv_pmos
+ w=3u l=0.5u ng=1
xlv out in vss vss sg13_lv_nmos w=1u l=0.13u

* capacitors and resistor
xgate_c vss out vss vss sg13_hv_nmos w=20u l=5u ng=2 ; MOS capacitor
xcc in out cap_cmim w=10u l=10u
xr in vss vss rppd w=0.5u l=40u b=0
.ends small
