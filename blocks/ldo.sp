.subckt ldo vdd vss en vref vout

* pass device, sized for 15 mA at 130 mV drop (ss)
XMP1 vout gate vdd vdd sg13_lv_pmos w=1500u l=0.13u ng=75 as=288p ad=288p ps=1549u pd=1549u
XMP4 gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* error amplifier
XMN1 dia fb tail vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMN2 gate vref tail vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMP2 dia dia vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMP3 gate dia vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMN3 tail nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* tail bias, off with en
XMN4 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 rb en nb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRB vdd rb vss rppd w=1u l=57.8u b=0

* feedback divider, also the 50 uA minimum load
XRD1 vout fb vss rppd w=1u l=40u b=0
XRD2 fb vss vss rppd w=1u l=39.5u b=0

* output capacitor, with a series resistor whose zero keeps the phase margin at light load
XRZ vout cz vss rppd w=10u l=1.6u b=0
XC1 cz vss cap_cmim w=75u l=75u
XC2 cz vss cap_cmim w=75u l=75u
XC3 cz vss cap_cmim w=75u l=75u
XC4 cz vss cap_cmim w=75u l=75u
XC5 cz vss cap_cmim w=75u l=75u
XC6 cz vss cap_cmim w=75u l=75u
XC7 cz vss cap_cmim w=75u l=75u
XC8 cz vss cap_cmim w=75u l=75u
XC9 cz vss cap_cmim w=75u l=75u
XC10 cz vss cap_cmim w=75u l=75u
XC11 cz vss cap_cmim w=75u l=75u
XC12 cz vss cap_cmim w=75u l=75u
XC13 cz vss cap_cmim w=75u l=75u
XC14 cz vss cap_cmim w=75u l=75u

* wire
Cwgate gate vss 15f
Cwvout vout vss 40f
Cwfb fb vss 2f
.ends ldo
