.subckt pkdet vdd vss inp inn vamp ibpk amp_ok

* bias from the 5 uA ibpk, 1 uA a finger
XMB0 ibpk ibpk vss vss sg13_lv_nmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; long for mirror accuracy
XMB1 pb ibpk vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 pb pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input coupling, gates held at vamp
* a longer bias resistor loads the tank through its own substrate capacitance, a shorter one through its loss
XCP inp gp cap_cmim w=7u l=7u ; smallest valid, about 0.9 of the swing reaches the gate
XCN inn gn cap_cmim w=7u l=7u
XRP gp vamp vss rppd w=0.5u l=60u b=0 ; about 30k
XRN gn vamp vss rppd w=0.5u l=60u b=0

* trough followers, each well tied to its source against body effect
XMF1 vss gp hs hs sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; minimum length keeps the gate small
XMF2 vss gn hs hs sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMF3 hs pb vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 uA droop, tracks a falling amplitude at 12 mV/ns
XCH hs vss cap_cmim w=15u l=15u ; about 0.34 pF against the 12 GHz ripple

* replica at three times the followers' current density, which matches the rise of their drop with temperature
* vr then sets the threshold, near 0.7 V differential peak
XMR0 vr pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; 5 uA
XRR vr vss vss rppd w=0.5u l=80u b=0 ; rppd like the ladder behind vamp, so the threshold tracks
XCR vr vss cap_cmim w=10u l=10u
XMF4 vss vr hr hr sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; half the followers' fingers
XMF6 hr pb vdd vdd sg13_lv_pmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u ; 6 uA
XCHR hr vss cap_cmim w=15u l=15u

* comparator, amp_ok high when hs sits below hr
XMC0 ct ibpk vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; 4 uA
XMC1 ca hs ct vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 co hr ct vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 ca ca vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 co ca vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5 amp_ok co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC6 amp_ok co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC7 okb amp_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC8 okb amp_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis, lifts hr by about 3 mV (18 mV of differential amplitude) while amp_ok is high
* it acts on the replica because a latch in the comparator lagged a 1 V/us ramp by 20 mV
XMH1 hx pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 0.25 uA
XMH2 hr okb hx vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire
Cwinp inp vss 3f ; wire, 40 um from the tank
Cwinn inn vss 3f ; wire, 40 um from the tank
Cwgp gp vss 1f ; wire and mim bottom plate
Cwgn gn vss 1f ; wire and mim bottom plate
Cwhs hs vss 2f ; wire, 25 um
Cwhr hr vss 2f ; wire, 25 um
Cwvamp vamp vss 2f ; wire, 25 um
Cwco co vss 1f ; wire, 10 um
.ends pkdet
