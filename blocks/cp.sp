.subckt cp vdd vss up upb dn dnb ibcp i0 i1 i2 en vcp

* reference diode and bias
XM1 ibcp ibcp sref vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 25 uA unit, long for rout
XM2 sref vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches leg switches
XC1 ibcp vss cap_cmim w=14u l=14u ; holds vbn against kicks
XM3 vbp ibcp vss vss sg13_lv_nmos w=1.28u l=1u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; 4 uA for pmos tails
XM4 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code decode
XM10 codeb0 i0 nand0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 nand0 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 codeb0 i0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 codeb0 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 codeb1 i1 nand1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15 nand1 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 codeb1 i1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 codeb1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 codeb2 i2 nand2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 nand2 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 codeb2 i2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM21 codeb2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 code0 codeb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM23 code0 codeb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24 code1 codeb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM25 code1 codeb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM26 code2 codeb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM27 code2 codeb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM28 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM29 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* down legs, 1 + i0 + 2 i1 + 4 i2 units
XM30 ndrain ibcp nsrc0 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 1 unit
XM31 nsrc0 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM32 ndrain ibcp nsrc1 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 1 unit
XM33 nsrc1 code0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM34 ndrain ibcp nsrc2 vss sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 2 units
XM35 nsrc2 code1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM36 ndrain ibcp nsrc3 vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 4 units
XM37 nsrc3 code2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* up legs, gate set by the replica loop
XM38 pdrain pgate psrc0 vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM39 psrc0 enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM40 pdrain pgate psrc1 vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM41 psrc1 codeb0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM42 pdrain pgate psrc2 vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM43 psrc2 codeb1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM44 pdrain pgate psrc3 vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XM45 psrc3 codeb2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* steering
XM50 vcp dn ndrain vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four replica fingers
XM51 dummy dnb ndrain vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XM52 vcp upb pdrain vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four replica fingers
XM53 dummy up pdrain vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XC2 dummy vss cap_cmim w=18u l=18u

* replica branch, one unit each side, always on
XM54 rsrc vss vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM55 rdrainp pgate rsrc vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM56 replica vss rdrainp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of the steering switch
XM57 replica vdd rdrainn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM58 rdrainn ibcp rnsrc vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM59 rnsrc vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3 replica pgate cap_cmim w=36u l=36u ; miller, loop crossover near 10 MHz

* replica amplifier, nmos and pmos pairs in parallel for 0.3 to 0.9 V
XM60 rana replica rant vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM61 pgate vcp rant vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM62 rana rana vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM63 pgate rana vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM64 rant ibcp vss vss sg13_lv_nmos w=1.28u l=1u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
XM65 rapa replica rapt vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM66 pgate vcp rapt vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM67 rapa rapa vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM68 pgate rapa vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM69 rapt vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Dummy-branch amplifier, unity gain. While only one side steers into vcp, the other side's
* 25 to 200 uA flows in the dummy branch alone, so both tails take a boost current for exactly
* that time, and the amplifier holds dummy at vcp instead of letting it rail.
XM70 dana vcp dant vss sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; short, 15 fF on vcp
XM71 dummy dummy dant vss sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM72 dana dana vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 100 uA in saturation
XM73 dummy dana vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM74 dant ibcp vss vss sg13_lv_nmos w=3.84u l=1u ng=1 as=1.3056p ad=1.3056p ps=8.36u pd=8.36u ; 12 uA, brings dummy back between pulses
XM75 dapa vcp dapt vdd sg13_lv_pmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM76 dummy dummy dapt vdd sg13_lv_pmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM77 dapa dapa vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM78 dummy dapa vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM79 dapt vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 12 uA

* The boost sources take their gates through 100k and a local 1 pF, because their gate charge,
* switched with the boost, kicked ibcp and vbp and so moved the pump current after each one-sided pulse.
XRB1 ibcp gbn vss rppd w=0.5u l=190u b=0
XCB1 gbn vss cap_cmim w=26u l=26u
XRB2 vbp gbp vss rppd w=0.5u l=190u b=0
XCB2 gbp vdd cap_cmim w=26u l=26u

* nmos tail boost, 4 units, on for up alone or dn alone
XM80 dant gbn bn vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XM81 bn up bn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM82 bn1 dnb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM83 bn upb bn2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM84 bn2 dn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* pmos tail boost, 25 units of the 4 uA vbp diode
XM85 dapt gbp bp vdd sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XM86 bp upb bp1 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM87 bp1 dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM88 bp up bp2 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM89 bp2 dnb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* wire
Cw1 vcp vss 5f ; wire, 60 um
Cw2 pgate vss 4f ; wire, 50 um
Cw3 ndrain vss 2f ; wire, 20 um
Cw4 pdrain vss 2f ; wire, 20 um
Cw5 ibcp vss 4f ; wire, 50 um
.ends
