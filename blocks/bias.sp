.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi fast

* enable logic
XMN40 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP40 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP41 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bandgap core, 1:8 pnp pair, 0.5 uA per mirror unit
XMP1 va pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=10
XMP2 vb pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=10
XQ1 vss vss va pnpMPA m=2
XQ2 vss vss ve pnpMPA m=16
XR1 vb ve vss rppd w=1u l=110.3u b=0
XR2A va vss vss rppd w=1u l=963u b=0
XR2B vb vss vss rppd w=1u l=963u b=0

* core amplifier, vb on the mirror side
XMN1 dia vb tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 pg va tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP3 dia dia vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 pg dia vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 tail nt vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 nt nt vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 nt pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XCP pg vdd cap_cmim w=50u l=50u

* start-up, pulls pg low until the ladder current is up
* sensing va instead left a stable low-current state at -40 C
XMP6 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN5 su l10 vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN6 su enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 pg su vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output currents
XMP10 ibcp pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=50
XMP11 ibpk pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=10

* reference ladder, 16 steps of 50 mV at 10 uA
XMP12 vhi pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=20
XRL1 l1 vss vss rppd w=1u l=19.62u b=0
XRL2 l2 l1 vss rppd w=1u l=19.62u b=0
XRL3 l3 l2 vss rppd w=1u l=19.62u b=0
XRL4 l4 l3 vss rppd w=1u l=19.62u b=0
XRL5 l5 l4 vss rppd w=1u l=19.62u b=0
XRL6 l6 l5 vss rppd w=1u l=19.62u b=0
XRL7 l7 l6 vss rppd w=1u l=19.62u b=0
XRL8 vlo l7 vss rppd w=1u l=19.62u b=0
XRL9 l9 vlo vss rppd w=1u l=19.62u b=0
XRL10 l10 l9 vss rppd w=1u l=19.62u b=0
XRL11 l11 l10 vss rppd w=1u l=19.62u b=0
XRL12 vmid l11 vss rppd w=1u l=19.62u b=0
XRL13 l13 vmid vss rppd w=1u l=19.62u b=0
XRL14 l14 l13 vss rppd w=1u l=19.62u b=0
XRL15 l15 l14 vss rppd w=1u l=19.62u b=0
XRL16 vhi l15 vss rppd w=1u l=19.62u b=0

* vref filter against supply ripple into the regulators
XRFR l10 vref vss rppd w=1u l=78.5u b=0
XCFR vref vss cap_cmim w=50u l=50u

* vba and vbv filters
XRFA l11 vba vss rppd w=0.5u l=291u b=0
XCFA vba vss cap_cmim w=40u l=40u
XRFV vmid vbv vss rppd w=0.5u l=291u b=0
XCFV vbv vss cap_cmim w=40u l=40u

* vbm dac, offset 23 units, 2 units per lsb, unused bit currents steered to vss
XMP20 dac pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=23
XMP21 d0 pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
XMP22 d1 pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XMP23 d2 pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=8
XMP24 d3 pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
XMP25 d4 pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=32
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
XRDAC dac vss vss rppd w=1u l=50.56u b=0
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

* vbm filter, bypassed while fast is high
XRFM dac vbm vss rppd w=0.5u l=340u b=0
XCFM vbm vss cap_cmim w=35u l=35u
XMN30 fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP30 fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN31 dac fast vbm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP31 dac fastb vbm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pkdet follower bias, kept apart from vref against the 6 GHz kickback
XRFP l10 vamp vss rppd w=1u l=78.5u b=0
XCFP vamp vss cap_cmim w=20u l=20u

* wire
Cwpg pg vss 10f
Cwva va vss 3f
Cwvb vb vss 3f
Cwvref vref vss 20f
Cwvbm vbm vss 10f
Cwvba vba vss 10f
Cwvbv vbv vss 10f
Cwvmid vmid vss 10f
Cwibcp ibcp vss 10f
.ends bias
