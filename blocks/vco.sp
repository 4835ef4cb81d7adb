.subckt vco vddl vss outp outn vtune vbm vba vbv b0 b1 b2 b3

* tank
Xcoil outp outn vddl coil
* The centre tap takes 2f0 current pulses of several mA, so it is decoupled here rather than through the regulator's output network.
XCS1 vddl vss cap_cmim w=30u l=30u ; 5.4 pF, 2.5 ohm at 12 GHz
XCS2 vddl vss cap_cmim w=30u l=30u
XCS3 vddl vss cap_cmim w=30u l=30u
XCS4 vddl vss cap_cmim w=30u l=30u
XCF outp outn cap_cmim w=8.3u l=8.3u ; centres band 6 at 6.0 GHz at tt

* main pair, class C below threshold
XM1 outp gp tail vss sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u ; 4 mA pulses at the peaks
XM2 outn gn tail vss sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u
XC1 outn gp cap_cmim w=40u l=40u ; 2.4 pF, 0.87 of the swing reaches the gate
XC2 outp gn cap_cmim w=40u l=40u
XR1 gp vbm vss rppd w=0.5u l=7.478u b=0 ; 4k, so the gate bias settles in 11 ns and the limiter loop does not ring
XR2 gn vbm vss rppd w=0.5u l=7.478u b=0

* tail capacitor and sink, shared with the auxiliary pair
XCT1 tail vss cap_cmim w=26u l=26u ; 2 pF holds the tail through the pulses
XCT2 tail vss cap_cmim w=26u l=26u
XMT tail ref vss vss sg13_lv_nmos w=1240u l=0.5u ng=248 as=237.1p ad=235.6p ps=1345u pd=1334u ; 124:1, wide so it holds at a 0.15 V tail
XMR ref ref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; same 5 um finger as MT
* The resistor takes Vgs/R from the 48 uA, a fifth at tt, a third at -40 C and an eighth at 125 C. With the
* ptat core this gives 1.6 times the tail current at ss, 125 C that it gives at ff, -40 C.
XRST ref vss vss rppd w=0.5u l=87.37u b=0 ; 45k

* ptat reference, so the tail current follows the coil loss with temperature
XMN1 pa pa vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; weak inversion, 12 uA at tt
XMN2 pb pa pr vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; 8x MN1
XRP pr vss vss rppd w=1u l=26.81u b=0 ; n vt ln 8 across 7k
XMP1 pb pb vddl vddl sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP2 pa pb vddl vddl sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP3 ref pb vddl vddl sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 4x, 48 uA into MR
* start-up, pulls pb low while pa is off
XMU1 su vss vddl vddl sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; tens of nA
XMU2 su pa vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMU3 pb su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* amplitude limiter
* The follower gates sit 0.36 V below vddl and take most of the swing, so det passes the replica near 0.9 V
* differential peak. MA1 then takes current away from MR, which caps the amplitude at the top vbm codes where the
* tail current would otherwise drive the drains past 1.5 V (fast and cold corner, high bands).
XCD1 outp dp cap_cmim w=20u l=20u ; 0.6 pF
XCD2 outn dn cap_cmim w=20u l=20u
XRD1 dp vdiv vss rppd w=0.5u l=38.65u b=0 ; 20k
XRD2 dn vdiv vss rppd w=0.5u l=38.65u b=0
XRV1 vddl vdiv vss rppd w=0.5u l=69.79u b=0 ; vdiv = 0.64 vddl
XRV2 vdiv vss vss rppd w=0.5u l=124.3u b=0
XCV vdiv vss cap_cmim w=10u l=10u
XMD1 vddl dp det vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; peak followers
XMD2 vddl dn det vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD3 vddl vddl rep vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; replica, same device and current
XCH1 det vss cap_cmim w=12u l=12u ; 0.22 pF hold
XCH2 rep vss cap_cmim w=12u l=12u
XMK1 det pa vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 24 uA, det falls 0.1 V/ns after an overshoot
XMK2 rep pa vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMA1 ref det cs vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; weak inversion for the steepest steering
XMA2 vddl rep cs vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMK3 cs pa vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 36 uA, up to three quarters of the MR current

* auxiliary pair, starts the tank and gives way as the main pair's pulses lift the tail
XM3 outp ap asrc vss sg13_lv_nmos w=128u l=0.13u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
XM4 outn an asrc vss sg13_lv_nmos w=128u l=0.13u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
XC3 outn ap cap_cmim w=20u l=20u ; 0.6 pF, about 0.7 of the swing for start-up at ss, 125 C
XC4 outp an cap_cmim w=20u l=20u
XR3 ap vba vss rppd w=0.5u l=38.65u b=0 ; 20k
XR4 an vba vss rppd w=0.5u l=38.65u b=0
XRS asrc ar vss rppd w=10u l=0.885u b=0 ; 30
* MAS copies the ptat current in MAR 48 times and limits the pair to about 2.7 mA at ss, 125 C and 2.3 mA at
* ff, -40 C, so that the pair alone starts the tank hot but stays below the amp_ok threshold cold. Its source sits
* on the tail, so the limit falls as the main pair's pulses lift the tail.
XMAS ar ga tail vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
XMAR ga ga vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMPR ga pb vddl vddl sg13_lv_pmos w=13u l=1u ng=6 as=3.12p ad=2.47p ps=20.21u pd=15.28u ; 39 uA at tt

* varactors, inversion mode
* Two thirds of the varactor width takes its gate bias from vddl, which cancels the rise of the drain junction
* capacitance with vddl. The other third sits at vbv.
XMV1 vtune vp vtune vss sg13_lv_nmos w=20u l=0.25u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u rfmode=1 ; short channel for q
XMV2 vtune vn vtune vss sg13_lv_nmos w=20u l=0.25u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u rfmode=1
XMV3 vtune wp vtune vss sg13_lv_nmos w=10u l=0.25u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u rfmode=1
XMV4 vtune wn vtune vss sg13_lv_nmos w=10u l=0.25u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u rfmode=1
XC5 outp vp cap_cmim w=16.3u l=16.3u ; 0.4 pF, 6x the varactor at its largest
XC6 outn vn cap_cmim w=16.3u l=16.3u
XC7 outp wp cap_cmim w=11.5u l=11.5u ; 0.2 pF
XC8 outn wn cap_cmim w=11.5u l=11.5u
XR5 vp vddl vss rppd w=0.5u l=58.11u b=0 ; 30k, same bias pole as the 20k of one full varactor
XR6 vn vddl vss rppd w=0.5u l=58.11u b=0
XR7 wp vbv vss rppd w=0.5u l=116.5u b=0 ; 60k
XR8 wn vbv vss rppd w=0.5u l=116.5u b=0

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
Cwar ar vss 2f ; 30 um
Cwga ga vss 2f ; 30 um
Cwgp gp vss 2f ; 30 um
Cwgn gn vss 2f ; 30 um
Cwvtune vtune vss 3f ; 40 um
Cwref ref vss 3f ; 40 um
Cwdet det vss 1f ; 15 um
Cwrep rep vss 1f ; 15 um
Cwdp dp vss 1f ; 15 um
Cwdn dn vss 1f ; 15 um
.ends
