.subckt refbuf vdd vss pad ck

* input inverter, small load on the pad
XM1 x pad vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip point near mid supply
XM2 x pad vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* output stage, drives pfd and div2
XM3 ck x vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; fanout 3
XM4 ck x vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u

* wire
Cw1 x vss 2f ; wire, 20 um
Cw2 ck vss 8f ; wire, 100 um to pfd and div2
.ends
