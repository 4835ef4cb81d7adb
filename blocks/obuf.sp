.subckt obuf vddo vss in stopped out

* clamp, on only after odiv has stopped with in high (out low)
XMc0n stopb stopped vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc0p stopb stopped vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1p in stopb vddo vddo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* five stages at a fanout near 1.6, so the edges stay short at ss
XM1n y1 in vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XM1p y1 in vddo vddo sg13_lv_pmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.94u pd=10.06u ; wide for the taper, lifts the high phase at ss about 2.5 times as much as at fs
XM2n y2 y1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
XM2p y2 y1 vddo vddo sg13_lv_pmos w=12.6u l=0.13u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u
XM3n y3 y2 vss vss sg13_lv_nmos w=11u l=0.13u ng=3 as=2.64p ad=2.64p ps=16.11u pd=16.11u
XM3p y3 y2 vddo vddo sg13_lv_pmos w=19.8u l=0.13u ng=5 as=4.356p ad=4.356p ps=25.96u pd=25.96u
XM4n y4 y3 vss vss sg13_lv_nmos w=17u l=0.13u ng=4 as=4.505p ad=3.23p ps=27.62u pd=18.52u
XM4p y4 y3 vddo vddo sg13_lv_pmos w=30.6u l=0.13u ng=8 as=6.962p ad=5.814p ps=41.89u pd=33.64u
XM5n out y4 vss vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u
XM5p out y4 vddo vddo sg13_lv_pmos w=41.4u l=0.13u ng=13 as=8.346p ad=8.346p ps=48.89u pd=48.89u ; narrow for the taper, takes the same share back at every corner

Cw1 in vss 1.5f ; wire 15 um
Cw2 y1 vss 2f ; wire 20 um
Cw3 y2 vss 2.5f ; wire 25 um
Cw4 y3 vss 3f ; wire 30 um
Cw5 y4 vss 3.5f ; wire 35 um
Cw6 out vss 5f ; wire 50 um
.ends
