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

* precharge enable
XM1 preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Precharge buffer, on only while pre is high. It holds vcp itself at vmid while C1 charges
* through R1, so vtune is there within a fraction of a microsecond and vmid sees one gate.
* bias, about 20 uA into the diode
XM10 pbias preb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR10 pbias nbias vss rppd w=0.5u l=65u b=0 ; about 35k
XM11 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 nbias preb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail fully off while pre is low
* tail, three diode units, and the pair with vcp on the output side
XM13 tail nbias vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM14 da vmid tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; one gate on vmid
XM15 pbuf vcp tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* long loads with about 0.6 V of gate drive, so da sits near vcp and the offset stays small
XM16 da da vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM17 pbuf da vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* buffer onto vcp while pre is high
XM18 vcp pre pbuf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM19 vcp preb pbuf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* parks pbuf at vmid while pre is low, so the open gate sees only vcp - vmid in lock
XM20 pbuf preb vmid vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM21 pbuf pre vmid vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* takes the buffer's switch-on kick, which dipped vmid by up to 19 mV for a few ns
XC4 vmid vss cap_cmim w=26u l=26u

* wire
Cw1 vcp vss 8f ; wire, 100 um
Cw2 vtune vss 8f ; wire, 100 um to the vco
Cw3 vmid vss 4f ; wire, 50 um
Cw4 pbuf vss 2f ; wire, 20 um
.ends
