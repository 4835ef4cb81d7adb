.subckt lf vdd vss vcp vtune vmid pre

* zero, 14k and 25 pF
XR1 vcp zero vss rppd w=1u l=54.2u b=0
XC1a zero vss cap_cmim w=64.5u l=64.5u
XC1b zero vss cap_cmim w=64.5u l=64.5u
XC1c zero vss cap_cmim w=64.5u l=64.5u
XC1d zero vss cap_cmim w=64.5u l=64.5u

* shunt, 1.0 pF
XC2 vcp vss cap_cmim w=25.8u l=25.8u

* extra pole, 6k and 0.2 pF plus the varactors
XR3 vcp vtune vss rppd w=1u l=23.1u b=0
XC3 vtune vss cap_cmim w=11.5u l=11.5u

* precharge to vmid
XM1 preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 vcp pre vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 3k on, charges c1 in 0.5 us
XM4 vcp preb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 vtune pre vmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, leaks into vtune
XM6 vtune preb vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
Cw1 vcp vss 8f ; wire, 100 um
Cw2 vtune vss 8f ; wire, 100 um to the vco
Cw3 vmid vss 4f ; wire, 50 um
.ends
