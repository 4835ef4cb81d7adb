.subckt obuf vddo vss in stopped out

* clamp, on only after odiv has stopped in low
XMc1 in stopped vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* taper into the adc switch
XM1n y1 in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1p y1 in vddo vddo sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XM2n y2 y1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM2p y2 y1 vddo vddo sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM3n y3 y2 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM3p y3 y2 vddo vddo sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XM4n out y3 vss vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
XM4p out y3 vddo vddo sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

Cw1 in vss 1.5f ; wire 15 um
Cw2 y1 vss 2f ; wire 20 um
Cw3 y2 vss 2.5f ; wire 25 um
Cw4 y3 vss 3f ; wire 30 um
Cw5 out vss 5f ; wire 50 um
.ends
