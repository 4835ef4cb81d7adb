.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi fast

* enable logic
XMN40 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP40 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP41 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bandgap core, 1:8 pnp pair, 0.5 uA per mirror unit
* every pg mirror uses the same 2u/4u unit, since unlike units shifted their ratio by up to 2 % across corners
XMP1 va pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
XMP2 vb pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
XQ1 vss vss va pnpMPA m=2
XQ2 vss vss ve pnpMPA m=16
* ptat share set for the flattest vref over corners and temperature
XR1 vb ve vss rppd w=1u l=100u b=0
* 4 % above XR2B so that with the pnps off va exceeds vb and the amplifier pulls pg down,
* which removes the low-current state the start-up sense could not see
XR2A va vss vss rppd w=1u l=1001u b=0
XR2B vb vss vss rppd w=1u l=963u b=0

* core amplifier, vb on the mirror side, 24 uA at tt for a fast core loop
* 40u/4u pair for 0.3 mV offset (sigma), load at the mirror units' current density at tt
XMN1 dia vb tail vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMN2 pg va tail vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP3 dia dia vdd vdd sg13_lv_pmos w=48u l=4u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
XMP4 pg dia vdd vdd sg13_lv_pmos w=48u l=4u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
* resistor tail: a tail mirrored from pg let the amplifier lock up with pg low and vb near vdd
XRT tail vss vss rppd w=0.5u l=34.74u b=0
* the mirror gates already tie pg to vdd at 10 MHz
XCP pg vdd cap_cmim w=20u l=20u

* start-up, pulls pg low until the mirror current is up
* sensing va instead left a stable low-current state at -40 C
* The sense has its own 2 uA branch at the ladder's 0.5 V, because a load on the ladder
* (the loop filter's precharge pulling vmid) made the start-up fire again.
XMP7 sense pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
XRSN sense vss vss rppd w=0.5u l=482u b=0 ; 250k, ten times l10's 25k at a tenth of the current
Cwsense sense vss 2f ; wire, 25 um
XMP6 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN5 su sense vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN6 su enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak, so pg does not undershoot far before the amplifier takes over
XMN7 pg su vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output currents
* 48 units for 25 uA (tt)
XMP10 ibcp pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=48
XMP11 ibpk pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10

* regulator reference, own branch of 40 uA kept off the ladder, so filter charging and the
* loop filter's load on vmid do not move it
XMP13 vrr pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=80
XRREF vrr vss vss rppd w=1u l=46.33u b=0
* two sections of 12 kohm with 8.5 pF against the mirror's supply ripple
* The regulators' input pairs feed part of their gate ripple back onto vref through Cgd, which cancels part
* of the pass device's feedthrough, and the second resistor lets more of it through.
XCFR1 vrr vss cap_cmim w=75u l=75u
XRVS vrr vref vss rppd w=1u l=44.66u b=0
* shorted while hold is high, so that vref starts as fast as with one section
XMN79 vrr hold vref vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XCFR2 vref vss cap_cmim w=75u l=75u

* ladder, 16 steps of 50 mV at 20 uA
XMP12 vhi pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=40
XRL1 l1 vss vss rppd w=1u l=9.14u b=0
XRL2 l2 l1 vss rppd w=1u l=9.14u b=0
XRL3 l3 l2 vss rppd w=1u l=9.14u b=0
XRL4 l4 l3 vss rppd w=1u l=9.14u b=0
XRL5 l5 l4 vss rppd w=1u l=9.14u b=0
XRL6 l6 l5 vss rppd w=1u l=9.14u b=0
XRL7 l7 l6 vss rppd w=1u l=9.14u b=0
XRL8 vlo l7 vss rppd w=1u l=9.14u b=0
XRL9 l9 vlo vss rppd w=1u l=9.14u b=0
XRL10 l10 l9 vss rppd w=1u l=9.14u b=0
XRL11 l11 l10 vss rppd w=1u l=9.14u b=0
XRL12 vmid l11 vss rppd w=1u l=9.14u b=0
XRL13 l13 vmid vss rppd w=1u l=9.14u b=0
XRL14 l14 l13 vss rppd w=1u l=9.14u b=0
XRL15 l15 l14 vss rppd w=1u l=9.14u b=0
XRL16 vhi l15 vss rppd w=1u l=9.14u b=0

* vba and vbv source, vtop regulated to 1.25 x vhi by a pmos pass device
* the error amplifier compares at the 0.8 V tap, where an nmos pair has headroom at every corner
* pass device off while en is low
XMP42 gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail reference, 1 uA
XMP14 nb pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XMN11 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 6 uA tail, so gp slews 0.5 V in 0.2 us at start-up
XMN12 rtail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=6
* pair in weak inversion
XMN13 da s16 rtail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN14 gp vhi rtail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* wide loads, so da stays above the pair's sources at ss and 125 C
XMP15 da da vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP16 gp da vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* pass device at the loads' current density, still 10 uA in triode at 0.13 V
XMP17 vtop gp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* dominant pole to vdd, so the pass current ignores supply ripple at 10 MHz
XCC1 gz vdd cap_cmim w=40u l=40u
* 20 MHz zero for phase margin at ff
XRZ gp gz vss rppd w=1u l=12.25u b=0

* 20 units of 5 kohm at 10 uA, taps every 50 mV from 0.85 to 1.0 V
XRS1 s1 vss vss rppd w=1u l=18.87u b=0
XRS2 s2 s1 vss rppd w=1u l=18.87u b=0
XRS3 s3 s2 vss rppd w=1u l=18.87u b=0
XRS4 s4 s3 vss rppd w=1u l=18.87u b=0
XRS5 s5 s4 vss rppd w=1u l=18.87u b=0
XRS6 s6 s5 vss rppd w=1u l=18.87u b=0
XRS7 s7 s6 vss rppd w=1u l=18.87u b=0
XRS8 s8 s7 vss rppd w=1u l=18.87u b=0
XRS9 s9 s8 vss rppd w=1u l=18.87u b=0
XRS10 s10 s9 vss rppd w=1u l=18.87u b=0
XRS11 s11 s10 vss rppd w=1u l=18.87u b=0
XRS12 s12 s11 vss rppd w=1u l=18.87u b=0
XRS13 s13 s12 vss rppd w=1u l=18.87u b=0
XRS14 s14 s13 vss rppd w=1u l=18.87u b=0
XRS15 s15 s14 vss rppd w=1u l=18.87u b=0
XRS16 s16 s15 vss rppd w=1u l=18.87u b=0
XRS17 s17 s16 vss rppd w=1u l=18.87u b=0
XRS18 s18 s17 vss rppd w=1u l=18.87u b=0
XRS19 s19 s18 vss rppd w=1u l=18.87u b=0
XRS20 vtop s19 vss rppd w=1u l=18.87u b=0

* vba and vbv filters, 150 kohm into 20 pF, a 53 kHz corner against vtop's noise and the vco's coupling of
* vddl into these lines at 10 MHz
* move XRFA or XRFV to s17 (0.85 V), s18 (0.90 V), s19 (0.95 V) or vtop (1.0 V)
XRFA vtop vba vss rppd w=0.5u l=279u b=0
XCFA1 vba vss cap_cmim w=82u l=82u
XCFA2 vba vss cap_cmim w=82u l=82u
XRFV vtop vbv vss rppd w=0.5u l=279u b=0
XCFV1 vbv vss cap_cmim w=82u l=82u
XCFV2 vbv vss cap_cmim w=82u l=82u
* both charged from vtop while hold is high, through 10 kohm so that the load does not ring vtop's loop
XMPA vtop holdb ha vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRHA ha vba vss rppd w=0.5u l=18.6u b=0
XMPV vtop holdb hv vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRHV hv vbv vss rppd w=0.5u l=18.6u b=0

* vbm dac, offset 23 units, 2 units per lsb, unused bit currents steered to vss
XMP20 dac pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=23
XMP21 d0 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XMP22 d1 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
XMP23 d2 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
XMP24 d3 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=16
XMP25 d4 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=32
XMP32 dac tb0 d0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP33 dac tb1 d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP34 dac tb2 d2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP35 dac tb3 d3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP36 dac tb4 d4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP60 vss trim0 d0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP61 vss trim1 d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP62 vss trim2 d2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP63 vss trim3 d3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP64 vss trim4 d4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.55 V at code 31
XRDAC dac vss vss rppd w=1u l=48.16u b=0
* trim inverters
XMN50 tb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP50 tb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN51 tb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP51 tb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN52 tb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP52 tb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN53 tb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP53 tb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN54 tb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP54 tb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbm filter, 200 kohm into 29 pF, a 27 kHz corner
XRFM dac vbm vss rppd w=0.5u l=372u b=0
XCFM1 vbm vss cap_cmim w=70u l=70u
XCFM2 vbm vss cap_cmim w=70u l=70u
XCFM3 vbm vss cap_cmim w=70u l=70u
XCFM4 vbm vss cap_cmim w=70u l=70u

* start timer, about 1.5 us from en, the length of the LDO state
XMP80 ux en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRU ux ur vss rppd w=0.5u l=372u b=0
XMN80 ur en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCU ux vss cap_cmim w=80u l=80u
XMN81 upb ux vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP81 upb ux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold: high while fast is high and for about 0.45 us after it falls, since the final code with its margin
* arrives as fast falls, and in the same way after the start timer
XMN30 fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP30 fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP70 hx fastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP76 hx upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRH hx hr vss rppd w=0.5u l=372u b=0
* no current while disabled, as hx is then held high
XMN76 hr en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH hx vss cap_cmim w=44u l=44u
* long devices for the slow edge on hx, then two more stages so that hold switches within 0.1 ns
XMN71 hn hx vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP71 hn hx vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN77 hp hn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP77 hp hn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN78 hq hp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP78 hq hp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN72 hold hq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP72 hold hq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN73 holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP73 holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim buffer: drives vbm from dac while hold is high, so each code settles in well under a trim step
* with the filter in place
* It stays on while idle, as a follower of dac on its own output. A buffer that was turned off dropped its tail
* and output by 0.4 to 0.7 V, which kicked dac through the pair's gate capacitance and left nodes that leaked
* into vbm at 125 C.
* pmos pair near weak inversion with its bulk on the tail, so that it still works at 0.55 V in at ss
XMB0 bt pg vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; about 80 uA, short for little load on pg
XMB2 na dac bt bt sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMB3 ob vs bt bt sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* long mirror, with na near the middle of the vbm range for the lowest systematic offset
XMB4 na na vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMB5 ob na vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 2 pF for phase margin while idle, with only its own output to drive
XCOB ob vss cap_cmim w=36u l=36u
* output and sense to vbm while hold is high, sense to its own output otherwise
XMB7 ob hold vbm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB8 ob holdb vbm vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB10 vs hold vbm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB11 vs holdb vbm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB12 vs holdb ob vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB13 vs hold ob vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pkdet follower bias, kept apart from vref against the 6 GHz kickback
XRFP l10 vamp vss rppd w=1u l=77.54u b=0
XCFP vamp vss cap_cmim w=20u l=20u

* wire
* pg, 150 um along the mirror rows
Cwpg pg vss 20f
* va and vb, 20 um each
Cwva va vss 3f
Cwvb vb vss 3f
* outputs, 60 um each to the block edge
Cwvref vref vss 10f
Cwvbm vbm vss 10f
Cwvba vba vss 10f
Cwvbv vbv vss 10f
* vtop and gp, 30 um each
Cwvtop vtop vss 5f
Cwgp gp vss 5f
Cwvmid vmid vss 10f
* hold and holdb, 100 um each to the switches of the three lines and of vref
Cwhold hold vss 15f
Cwholdb holdb vss 15f
* buffer output and sense, 20 um each; vrr, 30 um
Cwob ob vss 3f
Cwvs vs vss 3f
Cwvrr vrr vss 5f
Cwibcp ibcp vss 10f
.ends bias
