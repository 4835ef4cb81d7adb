.subckt prediv vddl vss ckp ckn q

* bias, about 65 uA
XR1 vddl nb vss rppd w=0.5u l=10u b=0
XM1 nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock coupling, gates biased at the diode voltage
XC1 ckp g1p cap_cmim w=7u l=7u
XC2 ckn g1n cap_cmim w=7u l=7u
XR2 g1p nb vss rppd w=0.5u l=40u b=0
XR3 g1n nb vss rppd w=0.5u l=40u b=0
XC3 bp g2p cap_cmim w=7u l=7u
XC4 bn g2n cap_cmim w=7u l=7u
XR4 g2p nb vss rppd w=0.5u l=40u b=0
XR5 g2n nb vss rppd w=0.5u l=40u b=0

* first stage master, tracks while ckp is high
XR6 vddl ap vss rppd w=1u l=8.24u b=0 ; 3 % longer than its twin so the latch never rests at its balance point
XR7 vddl an vss rppd w=1u l=8u b=0
XM2 ap bp sa vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM3 an bn sa vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM4 ap an ha vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM5 an ap ha vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM6 sa g1p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; clocked tail, 3 times the diode
XM7 ha g1n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* first stage slave
XR8 vddl bp vss rppd w=1u l=8u b=0
XR9 vddl bn vss rppd w=1u l=8u b=0
XM8 bp an sb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM9 bn ap sb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM10 bp bn hb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM11 bn bp hb vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM12 sb g1n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM13 hb g1p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* second stage master
XR10 vddl cp vss rppd w=1u l=19u b=0 ; seed as in the first stage
XR11 vddl cn vss rppd w=1u l=18.4u b=0
XM14 cp dp sc vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM15 cn dn sc vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM16 cp cn hc vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM17 cn cp hc vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM18 sc g2p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1.25 times the diode
XM19 hc g2n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* second stage slave
XR12 vddl dp vss rppd w=1u l=18.4u b=0
XR13 vddl dn vss rppd w=1u l=18.4u b=0
XM20 dp cn sd vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM21 dn cp sd vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM22 dp dn hd vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM23 dn dp hd vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM24 sd g2n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM25 hd g2p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* conversion to cmos, q is the inverse of dp
XM26 xm dp te vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM27 xo dn te vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM28 xm xm vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM29 xo xm vddl vddl sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; 1.5 times its diode, so q stays low for more than half a cycle as div2 needs
XM30 te nb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM31 q xo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM32 q xo vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

Cw1 ckp vss 1f ; wire 12 um
Cw2 ckn vss 1f ; wire 12 um
Cw3 ap vss 0.6f ; wire 8 um
Cw4 an vss 0.6f ; wire 8 um
Cw5 bp vss 1f ; wire 12 um
Cw6 bn vss 1f ; wire 12 um
Cw7 dp vss 0.6f ; wire 8 um
Cw8 dn vss 0.6f ; wire 8 um
Cw9 xo vss 0.5f ; wire 6 um
Cw10 q vss 1f ; wire 12 um
Cw11 g1p vss 0.8f ; wire 8 um and mim plate
Cw12 g1n vss 0.8f ; wire 8 um and mim plate
Cw13 g2p vss 0.8f ; wire 8 um and mim plate
Cw14 g2n vss 0.8f ; wire 8 um and mim plate
.ends
