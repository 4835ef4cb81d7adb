.subckt vtmon vdd vss vtune vlo vhi vt_lo vt_hi

* bias, 4 uA reference and 2 uA per tail
XRB vdd nb vss rppd w=0.5u l=300u b=0 ; about 160k, 4 uA from 1.2 V
XMB1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for mirror accuracy
XMB2 pb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the reference
XMB3 pb pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* high comparator, nmos pair for the 0.8 V threshold
XMH0 th nb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA tail
XMH1 ha vtune th vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on vtune
XMH2 hb vhi th vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis load, 5 cross fingers against 4 diode fingers
* equal fingers set the ratio, because a 1.16u device against a 1u one gave no latch at all
XMH3 ha ha vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMH4 hb hb vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMH5 ha hb vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XMH6 hb ha vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u

* current comparison at a quarter of the load current
XMH7 ho hb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH8 hm ha vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH9 hm hm vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH10 ho hm vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH11 vt_hi ho vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH12 vt_hi ho vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low comparator, pmos pair for the 0.4 V threshold
XML0 tl pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA tail
XML1 la vtune tl vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small gate on vtune
XML2 lb vlo tl vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hysteresis load, 5 cross fingers against 4 diode fingers
XML3 la la vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XML4 lb lb vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XML5 la lb vss vss sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
XML6 lb la vss vss sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u

* current comparison at a quarter of the load current
XML7 lo la vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML8 lm lb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9 lm lm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML10 lo lm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML11 vt_lo lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML12 vt_lo lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
Cwvtune vtune vss 2f ; wire, 25 um
Cwvlo vlo vss 1f ; wire, 10 um
Cwvhi vhi vss 1f ; wire, 10 um
Cwnb nb vss 2f ; wire, 25 um
Cwpb pb vss 2f ; wire, 25 um
Cwho ho vss 1f ; wire, 10 um
Cwlo lo vss 1f ; wire, 10 um
.ends vtmon
