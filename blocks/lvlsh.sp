.subckt lvlsh vddl vdd vss in out

* input stage on vdd
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trip point well below vddl

* output driver
XM3 out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XM4 out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; sharp rising edge into the pfd

Cw1 mid vss 0.5f ; wire 6 um
Cw2 out vss 2f ; wire 25 um
.ends
