.subckt ovars_tgate a b en en_b vcore vss
* NMOS carries the whole range alone. L = 0.6u is the shortest rated for 3.3 V |VGS|, and 3u gives
* 2.86 kOhm at a 1.3 V tap, ss, 85 C, with the gate 100 mV below vcore in dropout, inside 3 kOhm
XMN a en b vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS only helps near vrefp, kept small for the bus capacitance; L = 0.5u for the same rating
XMP a en_b b vcore sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ovars_tgate
