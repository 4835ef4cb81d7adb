.subckt vcobuf vdd vss inp inn out

* coupling and self-bias, about 21 kohm from each output back to its gate
XC1 inp gp cap_cmim w=7u l=7u ; smallest mim, 74 fF against about 12 fF of gate
XC2 inn gn cap_cmim w=7u l=7u
XR1 a1 gp vss rppd w=0.5u l=40u b=0
XR2 b1 gn vss rppd w=0.5u l=40u b=0

* input inverters, one a side so the tank sees a balanced load
XM1 a1 gp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; gain about 1 at 6.5 GHz, sets the tank load
XM2 a1 gp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM3 b1 gn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM4 b1 gn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* output stage and its dummy
XM5 out b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; drives the divider clock, about 8 fF
XM6 out b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM7 dum a1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM8 dum a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

Cw1 gp vss 1f ; wire 12 um
Cw2 gn vss 1f ; wire 12 um
Cw3 a1 vss 0.6f ; wire 8 um
Cw4 b1 vss 0.6f ; wire 8 um
Cw5 out vss 1.5f ; wire 20 um
Cw6 dum vss 1.5f ; wire 20 um
.ends
