.subckt ovars_buffer inp inn out vbp vcore vss

* INPUT STAGE
xtail tail vbp vcore vcore sg13_hv_pmos w=90u l=2u ng=18 as=18.6p ad=17.1p ps=107.44u pd=96.84u $ 9 bias units, 90 uA sets the slew rate with Cc
xinn first inn tail tail sg13_hv_pmos w=48u l=1.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 72 um2 for offset, about 0.27 V overdrive for GBW at the least current
xinp second inp tail tail sg13_hv_pmos w=48u l=1.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ matched to xinn
xdiode first first vss vss sg13_hv_nmos w=86u l=3u ng=4 as=22.79p ad=16.34p ps=131.12u pd=87.52u $ long L for first-stage gain, wide for a low VGS
xmirror second first vss vss sg13_hv_nmos w=86u l=3u ng=4 as=22.79p ad=16.34p ps=131.12u pd=87.52u $ matched to xdiode

* The pair wells sit on the tail node, which lowers the source voltage enough to keep the
* tail saturated with a 1.3 V input at the lowest vcore. The mirror VGS is kept near the driver
* VGS, because the pair loses its headroom at a 0.3 V input when the first stage sits high.

* OUTPUT STAGE
xdriver out second vss vss sg13_hv_nmos w=500u l=0.9u ng=50 as=98p ad=95p ps=539.6u pd=519u $ gm/Id about 12, saturated at out = 0.3 V
xload out vbp vcore vcore sg13_hv_pmos w=360u l=2u ng=72 as=69.9p ad=68.4p ps=397.96u pd=387.36u $ 36 bias units, 360 uA covers I1 (1 + CL/Cc) while slewing

* COMPENSATION
xnull second zero vss rppd w=2u l=32u b=0 $ about 4.2 kOhm puts the zero in the left half plane near the crossover
xmiller out zero cap_cmim w=25.8u l=25.8u $ 1.0 pF

.ends ovars_buffer
