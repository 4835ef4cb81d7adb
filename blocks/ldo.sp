.subckt ldo vdd vss en vref vout

* pass device, 20 um fingers, about 0.6 V gate drive for 15 mA at 130 mV drop (ss)
XMP1 vout gate vdd vdd sg13_lv_pmos w=3000u l=0.13u ng=150 as=576p ad=570p ps=3098u pd=3057u
* holds the pass device off while disabled
XMP4 gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* error amplifier, 250 uA (tt)
* long wide input pair for gain, its tail near 0.25 V leaves the gate room to fall to 0.5 V
XMN1 dia fb tail vss sg13_lv_nmos w=320u l=2u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XMN2 gate vref tail vss sg13_lv_nmos w=320u l=2u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
* wide load puts dia inside the gate's 0.25 V swing over load
XMP2 dia dia vdd vdd sg13_lv_pmos w=320u l=1u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XMP3 gate dia vdd vdd sg13_lv_pmos w=320u l=1u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
* resistor tail: its current follows vref less the input vgs, so it rises when hot and needs no bias branch
XRT tail ts vss rppd w=2u l=6.72u b=0
XMN3 ts en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* gate network: the amplifier integrates through XCC and has a flat gain of gm x XRC
* above 1.3 MHz, so the output capacitor alone sets the slope at the crossover at light load
XRC gate gx vss rppd w=2u l=27.73u b=0
XCC1 gx vdd cap_cmim w=75u l=75u
XCC2 gx vdd cap_cmim w=75u l=75u
XCC3 gx vdd cap_cmim w=75u l=75u
XCC4 gx vdd cap_cmim w=75u l=75u

* feedback divider, 125 uA minimum load
XRD1 vout fb vss rppd w=2u l=31.94u b=0
XRD2 fb vss vss rppd w=2u l=30.84u b=0
* feedforward across XRD1 cancels the input pair's capacitance at fb
XCF vout fb cap_cmim w=45u l=45u
* 0.6 pF from the supply into fb: the amplifier reads supply ripple as an output error and moves the
* gate by more than the supply, which the pass device's output conductance needs near triode (ss)
XCP vdd fb cap_cmim w=20u l=20u
* the gate voltage fed into fb cancels most of the load regulation left by the amplifier gain
XRX gate xs vss rppd w=1u l=213.72u b=0
* opens the path while disabled, else 20 uA flows from the pulled-up gate
XMN6 xs en fb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output capacitor, about 400 pF in three groups behind 7 ohm in all
* the series resistance puts a zero near the crossover at heavy load
XRZ1 vout cz1 vss rppd w=10u l=0.53u b=0
XCO1 cz1 vss cap_cmim w=75u l=75u
XCO2 cz1 vss cap_cmim w=75u l=75u
XCO3 cz1 vss cap_cmim w=75u l=75u
XCO4 cz1 vss cap_cmim w=75u l=75u
XCO5 cz1 vss cap_cmim w=75u l=75u
XCO6 cz1 vss cap_cmim w=75u l=75u
XCO7 cz1 vss cap_cmim w=75u l=75u
XCO8 cz1 vss cap_cmim w=75u l=75u
XCO9 cz1 vss cap_cmim w=75u l=75u
XCO10 cz1 vss cap_cmim w=75u l=75u
XCO11 cz1 vss cap_cmim w=75u l=75u
XCO12 cz1 vss cap_cmim w=75u l=75u
XCO13 cz1 vss cap_cmim w=75u l=75u
XCO14 cz1 vss cap_cmim w=75u l=75u
XCO15 cz1 vss cap_cmim w=75u l=75u
XCO16 cz1 vss cap_cmim w=75u l=75u
XRZ2 vout cz2 vss rppd w=10u l=0.53u b=0
XCO17 cz2 vss cap_cmim w=75u l=75u
XCO18 cz2 vss cap_cmim w=75u l=75u
XCO19 cz2 vss cap_cmim w=75u l=75u
XCO20 cz2 vss cap_cmim w=75u l=75u
XCO21 cz2 vss cap_cmim w=75u l=75u
XCO22 cz2 vss cap_cmim w=75u l=75u
XCO23 cz2 vss cap_cmim w=75u l=75u
XCO24 cz2 vss cap_cmim w=75u l=75u
XCO25 cz2 vss cap_cmim w=75u l=75u
XCO26 cz2 vss cap_cmim w=75u l=75u
XCO27 cz2 vss cap_cmim w=75u l=75u
XCO28 cz2 vss cap_cmim w=75u l=75u
XCO29 cz2 vss cap_cmim w=75u l=75u
XCO30 cz2 vss cap_cmim w=75u l=75u
XCO31 cz2 vss cap_cmim w=75u l=75u
XCO32 cz2 vss cap_cmim w=75u l=75u
XRZ3 vout cz3 vss rppd w=10u l=0.53u b=0
XCO33 cz3 vss cap_cmim w=75u l=75u
XCO34 cz3 vss cap_cmim w=75u l=75u
XCO35 cz3 vss cap_cmim w=75u l=75u
XCO36 cz3 vss cap_cmim w=75u l=75u
XCO37 cz3 vss cap_cmim w=75u l=75u
XCO38 cz3 vss cap_cmim w=75u l=75u
XCO39 cz3 vss cap_cmim w=75u l=75u
XCO40 cz3 vss cap_cmim w=75u l=75u
XCO41 cz3 vss cap_cmim w=75u l=75u
XCO42 cz3 vss cap_cmim w=75u l=75u
XCO43 cz3 vss cap_cmim w=75u l=75u
XCO44 cz3 vss cap_cmim w=75u l=75u
XCO45 cz3 vss cap_cmim w=75u l=75u
XCO46 cz3 vss cap_cmim w=75u l=75u
XCO47 cz3 vss cap_cmim w=75u l=75u
XCO48 cz3 vss cap_cmim w=75u l=75u
* 17 pF straight on vout for the loads' GHz current pulses, which through the 7 ohm alone rang VDDO by
* +/- 10 mV at tt and upset odiv's select; it costs about 2 degrees of margin at ff and 15 mA
XCD1 vout vss cap_cmim w=75u l=75u
XCD2 vout vss cap_cmim w=75u l=75u

* wire
* gate, 150 um across the pass device
Cwgate gate vss 25f
* vout, 300 um to the capacitor array
Cwvout vout vss 50f
* fb, dia and tail, 20 um each
Cwfb fb vss 3f
Cwdia dia vss 3f
Cwtail tail vss 3f
.ends ldo
