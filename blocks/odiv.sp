.subckt odiv vddo vss ckp ckn mode en o stopped

* bias
XRb1 vddo vbi vss rppd w=0.5u l=40u b=0
XMb1n vbi vbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb1 vbi vss cap_cmim w=10u l=10u

* clock coupling
XCk1 ckp kp cap_cmim w=7u l=7u
XCk2 ckn kn cap_cmim w=7u l=7u
XRk1 kp vbi vss rppd w=0.5u l=20u b=0
XRk2 kn vbi vss rppd w=0.5u l=20u b=0

* output flop, master takes the inverted second flop while kp is high
XRm1 vddo m1 vss rppd w=0.5u l=6u b=0
XRm2 vddo m1b vss rppd w=0.5u l=6u b=0
XMm1n m1 s2 t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm2n m1b s2b t1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm3n m1 m1b h1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMm4n m1b m1 h1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMm5n t1 kp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMm6n h1 kn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XRs1 vddo s1 vss rppd w=0.5u l=6u b=0
XRs2 vddo s1b vss rppd w=0.5u l=6u b=0
XMs1n s1b m1 t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2n s1 m1b t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3n s1b s1 h2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMs4n s1 s1b h2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMs5n t2 kn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs6n h2 kp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second flop, master takes s1 (divide by 4), its own inverse (divide by 2) or a forced one (stop)
XRn1 vddo m2 vss rppd w=0.5u l=6u b=0
XRn2 vddo m2b vss rppd w=0.5u l=6u b=0
XMn1n m2b s1 a4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2n m2 s1b a4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn3n a4 sel4 t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn4n m2 s2 a2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn5n m2b s2b a2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn6n a2 sel2 t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn7n m2b self t3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn8n m2 m2b h3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMn9n m2b m2 h3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMn10n t3 kp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn11n h3 kn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XRq1 vddo s2 vss rppd w=0.5u l=6u b=0
XRq2 vddo s2b vss rppd w=0.5u l=6u b=0
XMq1n s2b m2 t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2n s2 m2b t4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq3n s2b s2 h4 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMq4n s2 s2b h4 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMq5n t4 kn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq6n h4 kp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* branch selects
XMi1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p enb en vddo vddo sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n modeb mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p modeb mode vddo vddo sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1n sel4 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg2n sel4 modeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg1p g1x enb vddo vddo sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg2p sel4 modeb g1x vddo sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg3n sel2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg4n sel2 mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg3p g2x enb vddo vddo sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg4p sel2 mode g2x vddo sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg5n self en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg5p self en vddo vddo sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* tail bias for buffers 1 and 2
XRu0 vddo nt vss rppd w=0.5u l=40u b=0
XMu0n nt nt vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCu0 nt vss cap_cmim w=10u l=10u

* buffers, current mode, then two resistor-loaded nmos stages that swing near rail to rail
XRe1a vddo e1p vss rppd w=1u l=5.5u b=0 ; about 1.5 kohm
XRe1b vddo e1n vss rppd w=1u l=5.5u b=0
XMe1an e1n s1 te1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMe1bn e1p s1b te1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMe1tn te1 nt vss vss sg13_lv_nmos w=30u l=0.26u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

XRe2a vddo e2p vss rppd w=1u l=5.5u b=0
XRe2b vddo e2n vss rppd w=1u l=5.5u b=0
XMe2an e2n e1p te2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMe2bn e2p e1n te2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMe2tn te2 nt vss vss sg13_lv_nmos w=50u l=0.26u ng=6 as=12p ad=9.5p ps=69.55u pd=52.28u

XRe3a vddo e3p vss rppd w=1u l=2.038u b=0 ; about 0.6 kohm, sources at vss, so the swing reaches 0.13 V at ss
XRe3b vddo e3n vss rppd w=1u l=2.038u b=0
XMe3an e3n e2p vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMe3bn e3p e2n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

XRe4a vddo e4p vss rppd w=1u l=2.038u b=0
XRe4b vddo e4n vss rppd w=1u l=2.038u b=0
XMe4an e4n e3p vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMe4bn e4p e3n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* first cmos stage, ac-coupled and self-biased at its trip point, one a side
XCg0a e4p ga0 cap_cmim w=10u l=10u ; the feedback holds the mean of o at the trip point, which sets the duty cycle
XCg0b e4n gb0 cap_cmim w=10u l=10u
XRg0a o fa0 vss rppd w=0.5u l=12u b=0 ; about 6 kohm
XRg0b ob fb0 vss rppd w=0.5u l=12u b=0
XMk1an fa0 stopb ga0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens the feedback while stopped, so the coupled gates keep their levels
XMk1ap fa0 stopped ga0 vddo sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMk1bn fb0 stopb gb0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk1bp fb0 stopped gb0 vddo sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMk2n stopb stopped vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2p stopb stopped vddo vddo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMy0an o ga0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMy0ap o ga0 vddo vddo sg13_lv_pmos w=13.8u l=0.13u ng=1 as=4.692p ad=4.692p ps=28.28u pd=28.28u ; sets the trip point and with it the duty cycle
XMy0bn ob gb0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMy0bp ob gb0 vddo vddo sg13_lv_pmos w=13.8u l=0.13u ng=1 as=4.692p ad=4.692p ps=28.28u pd=28.28u

* weak cross-coupled pair keeps o and ob complementary
XMz0an o ob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMz0ap o ob vddo vddo sg13_lv_pmos w=4.6u l=0.13u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u
XMz0bn ob o vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMz0bp ob o vddo vddo sg13_lv_pmos w=4.6u l=0.13u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u
XMdumn dum ob vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMdump dum ob vddo vddo sg13_lv_pmos w=8.1u l=0.13u ng=1 as=2.754p ad=2.754p ps=16.88u pd=16.88u ; matches the obuf load on o

* stopped, once e4p (the output polarity) has been low for about 0.4 ns
XMt1p x en vddo vddo sg13_lv_pmos w=0.22u l=0.45u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; sets the quiet time, about 0.4 ns at tt
XMt2n x en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3n x e4p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4n xb x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; low trip, so stopped rises early in the quiet time
XMt4p xb x vddo vddo sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt5n stopped xb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt5p stopped xb vddo vddo sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

Cw1 ckp vss 3f ; wire 30 um
Cw2 ckn vss 3f ; wire 30 um
Cw3 kp vss 1.5f ; wire 15 um
Cw4 kn vss 1.5f ; wire 15 um
Cw5 m1 vss 1f ; wire 10 um
Cw6 m1b vss 1f ; wire 10 um
Cw7 s1 vss 1.5f ; wire 15 um
Cw8 s1b vss 1.5f ; wire 15 um
Cw9 m2 vss 1f ; wire 10 um
Cw10 m2b vss 1f ; wire 10 um
Cw11 s2 vss 1.5f ; wire 15 um
Cw12 s2b vss 1.5f ; wire 15 um
Cw20 x vss 1f ; wire 10 um
Cw21 stopped vss 3f ; wire 30 um
Cw30 e1p vss 1.5f ; wire 15 um
Cw31 e1n vss 1.5f ; wire 15 um
Cw32 te1 vss 0.5f ; wire 5 um
Cw33 e2p vss 1.5f ; wire 15 um
Cw34 e2n vss 1.5f ; wire 15 um
Cw35 te2 vss 0.5f ; wire 5 um
Cw36 e3p vss 1.5f ; wire 15 um
Cw37 e3n vss 1.5f ; wire 15 um
Cw38 e4p vss 1.5f ; wire 15 um
Cw39 e4n vss 1.5f ; wire 15 um
Cw40 stopb vss 1f ; wire 10 um
Cw41 fa0 vss 0.5f ; wire 5 um
Cw42 fb0 vss 0.5f ; wire 5 um
Cw43 ga0 vss 1f ; wire 10 um
Cw44 gb0 vss 1f ; wire 10 um
Cw45 o vss 2f ; wire 20 um
Cw46 ob vss 1f ; wire 10 um
Cw47 dum vss 1f ; wire 10 um
.ends
