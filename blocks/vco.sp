.subckt vco vddl vss outp outn vtune vbm vba vbv b0 b1 b2 b3

* tank
Xcoil outp outn vddl coil
* The centre tap takes 2f0 current pulses of several mA, so it is decoupled here rather than through the regulator's output network.
XCS1 vddl vss cap_cmim w=30u l=30u ; 5.4 pF, 2.5 ohm at 12 GHz
XCS2 vddl vss cap_cmim w=30u l=30u
XCS3 vddl vss cap_cmim w=30u l=30u
XCS4 vddl vss cap_cmim w=30u l=30u
XCF outp outn cap_cmim w=8.8u l=8.8u ; centres band 7.5 at 6.0 GHz

* main pair, class C below threshold
XM1 outp gp tail vss sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u ; 4 mA pulses at the peaks
XM2 outn gn tail vss sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u
XC1 outn gp cap_cmim w=26u l=26u ; 1 pF, 0.8 of the swing reaches the gate
XC2 outp gn cap_cmim w=26u l=26u
XR1 gp vbm vss rppd w=0.5u l=38.65u b=0 ; 20k
XR2 gn vbm vss rppd w=0.5u l=38.65u b=0

* tail capacitor and current limit
XCT1 tail vss cap_cmim w=26u l=26u ; 2 pF holds the tail through the pulses
XCT2 tail vss cap_cmim w=26u l=26u
XMT tail tg vss vss sg13_lv_nmos w=320u l=0.5u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u ; 320:1 mirror, 3.2 mA caps the amplitude

* The tail reference is taken from vddl so that the limit rises with temperature like the coil loss.
XRR vddl ref vss rppd w=0.5u l=106.8u b=0 ; 55k, 9 uA
XMR ref ref vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG ref tg vss rppd w=0.5u l=9.458u b=0 ; 5k, low enough that Cgd pumping does not shift the gate
XCG1 tg vss cap_cmim w=30u l=30u ; 2.7 pF against tail ripple
XCG2 tg vss cap_cmim w=30u l=30u

* auxiliary pair, starts the tank and is squeezed out by the main pair
XM3 outp ap asrc vss sg13_lv_nmos w=128u l=0.13u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u ; 1.3 mA at start-up, gm 2x the tank loss
XM4 outn an asrc vss sg13_lv_nmos w=128u l=0.13u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
XC3 outn ap cap_cmim w=20u l=20u
XC4 outp an cap_cmim w=20u l=20u
XR3 ap vba vss rppd w=0.5u l=38.65u b=0 ; 20k
XR4 an vba vss rppd w=0.5u l=38.65u b=0
XRS asrc tail vss rppd w=2u l=2.045u b=0 ; 300, sets the start-up current

* varactors, inversion mode, gates held at vbv
XMV1 vtune vp vtune vss sg13_lv_nmos w=30u l=0.25u ng=30 as=6p ad=5.7p ps=44u pd=41.4u rfmode=1 ; short channel for Q
XMV2 vtune vn vtune vss sg13_lv_nmos w=30u l=0.25u ng=30 as=6p ad=5.7p ps=44u pd=41.4u rfmode=1
XC5 outp vp cap_cmim w=20u l=20u ; 0.6 pF, 6x the varactor at its largest
XC6 outn vn cap_cmim w=20u l=20u
XR5 vp vbv vss rppd w=0.5u l=38.65u b=0 ; 20k, bias pole near 11 MHz
XR6 vn vbv vss rppd w=0.5u l=38.65u b=0

* band bank, b high adds capacitance and lowers the frequency
* Off-state bias comes from vbv through the inverters so that the junctions do not follow vddl.
XCB0P outp x00 cap_cmim w=7u l=7u ; lsb cell, divided by the mim below
XCB0N outn y00 cap_cmim w=7u l=7u
XCD0P x00 vss cap_cmim w=10.5u l=10.8u
XCD0N y00 vss cap_cmim w=10.5u l=10.8u
XMS0 x00 b0 y00 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; q about 25 when on
XRB0P x00 nb0 vss rppd w=0.5u l=38.65u b=0
XRB0N y00 nb0 vss rppd w=0.5u l=38.65u b=0
XMI0P nb0 b0 vbv vbv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI0N nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XCB10P outp x10 cap_cmim w=7u l=7u ; two lsb cells
XCB10N outn y10 cap_cmim w=7u l=7u
XCD10P x10 vss cap_cmim w=10.5u l=10.8u
XCD10N y10 vss cap_cmim w=10.5u l=10.8u
XMS10 x10 b1 y10 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XRB10P x10 nb1 vss rppd w=0.5u l=38.65u b=0
XRB10N y10 nb1 vss rppd w=0.5u l=38.65u b=0
XCB11P outp x11 cap_cmim w=7u l=7u
XCB11N outn y11 cap_cmim w=7u l=7u
XCD11P x11 vss cap_cmim w=10.5u l=10.8u
XCD11N y11 vss cap_cmim w=10.5u l=10.8u
XMS11 x11 b1 y11 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XRB11P x11 nb1 vss rppd w=0.5u l=38.65u b=0
XRB11N y11 nb1 vss rppd w=0.5u l=38.65u b=0
XMI1P nb1 b1 vbv vbv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XCB2P outp x2 cap_cmim w=8u l=8u ; trimmed to 4 lsb with the switch junctions
XCB2N outn y2 cap_cmim w=8u l=8u
XMS2 x2 b2 y2 vss sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XRB2P x2 nb2 vss rppd w=0.5u l=38.65u b=0
XRB2N y2 nb2 vss rppd w=0.5u l=38.65u b=0
XMI2P nb2 b2 vbv vbv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N nb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XCB3P outp x3 cap_cmim w=11.4u l=11.4u ; trimmed to 8 lsb with the switch junctions
XCB3N outn y3 cap_cmim w=11.4u l=11.4u
XMS3 x3 b3 y3 vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
XRB3P x3 nb3 vss rppd w=0.5u l=38.65u b=0
XRB3N y3 nb3 vss rppd w=0.5u l=38.65u b=0
XMI3P nb3 b3 vbv vbv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N nb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire
Cwoutp outp vss 10f ; 150 um of tank bus
Cwoutn outn vss 10f ; 150 um of tank bus
Cwtail tail vss 4f ; 60 um
Cwasrc asrc vss 2f ; 30 um
Cwgp gp vss 2f ; 30 um
Cwgn gn vss 2f ; 30 um
Cwvtune vtune vss 3f ; 40 um
Cwtg tg vss 2f ; 30 um
.ends
