.subckt obuf vddo vss in en out

* enable retimed while in is low
XM1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 inb in vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 l1 en vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 dis in l1 vddo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; open while in is low
XM5 dis inb l2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 l2 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 disb dis vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 disb dis vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 l3 disb vddo vddo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 dis inb l3 vddo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 dis in l4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 l4 disb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ac-coupled self-biased input
XC1 in g cap_cmim w=7u l=7u
XR1 g y1 vss rppd w=0.5u l=40u b=0 ; about 20 kohm self-bias
XM13 y1 g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; self-biased, 74 fF coupling against about 8 fF
XM14 y1 g vddo vddo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM15 g dis vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamp while disabled

* taper, gated while disabled
XM16 y2 y1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fanout about 2 a stage at 3 GHz
XM17 y2 dis vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 y2n dis vddo vddo sg13_lv_pmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
XM19 y2 y1 y2n vddo sg13_lv_pmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u
XM20 y3 y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM21 y3 y2 vddo vddo sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM22 y4 y3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM23 y4 y3 vddo vddo sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM24 y5 y4 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM25 y5 y4 vddo vddo sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XM26 out y5 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u ; drives 150 fF
XM27 out y5 vddo vddo sg13_lv_pmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u

Cw1 in vss 3f ; wire 30 um
Cw2 g vss 1f ; wire 10 um
Cw3 y1 vss 1f ; wire 10 um
Cw4 y2 vss 1.5f ; wire 15 um
Cw5 y3 vss 2f ; wire 20 um
Cw6 y4 vss 3f ; wire 30 um
Cw7 y5 vss 4f ; wire 40 um
Cw8 out vss 5f ; wire 50 um
.ends
