.subckt ovars_tgate a b en en_b vdda vss
* NMOS carries the whole range alone: 2.3 kOhm at a 1.3 V tap, ss, 85 C, vdda 3.0 V
XMN a en b vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS only helps near vrefp, kept small for the bus capacitance
XMP a en_b b vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ovars_tgate
