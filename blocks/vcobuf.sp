.subckt vcobuf vdd vss inp inn outp outn

* bias, about 65 uA
XR1 vdd vg vss rppd w=0.5u l=7u b=0
XR2 vg nb vss rppd w=0.5u l=5u b=0 ; lifts the pair gates about 0.17 V above nb so the tail stays out of triode at the crossings
XM1 nb nb vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* coupling from the tank
XC1 inp gp cap_cmim w=7u l=7u ; smallest mim, about 3 times the gate load
XC2 inn gn cap_cmim w=7u l=7u
XR3 gp vg vss rppd w=0.5u l=40u b=0
XR4 gn vg vss rppd w=0.5u l=40u b=0

* switching pair
XM2 outn gp tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM3 outp gn tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM4 tail nb vss vss sg13_lv_nmos w=40u l=0.26u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 20 times the diode
XR5 vdd outn vss rppd w=2u l=6.5u b=0 ; about 0.9 kohm
XR6 vdd outp vss rppd w=2u l=6.5u b=0

Cw1 gp vss 1f ; wire 12 um
Cw2 gn vss 1f ; wire 12 um
Cw3 tail vss 0.5f ; wire 6 um
Cw4 outp vss 2f ; wire 25 um
Cw5 outn vss 2f ; wire 25 um
.ends
