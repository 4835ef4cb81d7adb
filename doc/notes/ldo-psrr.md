# LDO supply rejection at 10 MHz

Each regulator must reject at least 18 dB (VDDL) and 20 dB (VDDO) at 10 MHz at its own load current. The whole PLL at tt draws 5.90 mA from VDDL (VCO 3.75, vcobuf 1.02, feedback divider 1.14 mA) and 4.54 mA from VDDO (vcobuf 1.03, odiv 2.83, obuf 0.68 mA), averaged over 20 to 24 ns of a transistor run at band 6 and trim code 28 with an ammeter in series with every load (scratch copy of blocks/pll.sp, build/supply/pllcur). benches/ldo.sp loads the two instances with 169.5 ohm and 220 ohm for these currents and prints psrr_10mhz_db_vddl and psrr_10mhz_db_vddo.

## First cut

The first cut reached -9.5 dB at 10 MHz and 15 mA at ss, against the -12 dB then asked.

Cause: at ss the pass device has only 140 mV across it at 15 mA and is near triode, so its output conductance (about 40 mS) couples the supply straight to the output. Only loop gain at 10 MHz can remove it, and the first cut's compensation left the loop crossover near 16 MHz at ss. Three smaller paths added to it:
1. The tail current came from a resistor to vdd. Its ripple cost about 1.5 dB at ss.
2. Four regulators shared one vref filtered by 20 kohm and 3.75 pF. The input pairs' gate-drain capacitance fed the gate ripple back onto vref, which cost 5 dB at tt once the input pair was enlarged.
3. Centring the output on 1.0 V took 10 mV of headroom from the pass device at ss, which cost 1.3 dB.

Fix: the gate network described in ldo-compensation.md raises the 10 MHz loop gain at heavy load while keeping the light-load margin. The amplifier tail is a rppd from the tail node through an enable switch, so it carries no supply ripple and rises when hot, where the input pair's gm per ampere is lowest. The bias block gives vref its own 40 uA branch into 12 kohm with 17 pF, which also absorbs the regulators' kickback.

That left -16.9 dB at 5 mA and -14.0 dB at 15 mA at ss.

## Second cut: supply feedforward into fb

Cause: with the gate network in place the loop sets the output impedance at 10 MHz, not the output capacitor. A fourth group of 16 capacitors (about 530 pF in all) moved the rejection at ss by less than 0.2 dB at every load. To cancel the pass device's output conductance the gate must ripple by more than the supply (1.17 to 1.25 times at ss in the AC run), and the amplifier's flat gain above 1.3 MHz (gm times 3.6 kohm) is too low to produce that from the output error alone.

Fix: a 0.6 pF cap_cmim (XCP, 20 um by 20 um) from vdd to fb. The amplifier reads the supply ripple at fb as an output error and raises the gate by the missing amount before the output moves. Its share of fb's capacitance was swept at ss and 5 mA: 0.3 pF gave -20.7 dB, 0.6 pF -23.4 dB and 0.9 pF -20.6 dB (over-cancelled). 0.6 pF keeps the light-load rejection above 29 dB at every corner and costs about 2 degrees of phase margin at ff.

## Results

benches/ldo.sp on the netlist with XCP and the direct output capacitors of ldo-compensation.md (runs build/supply/ldo2_ss, ldo2_tt and ldo2_ff):

| corner | 0 mA | 5.90 mA (VDDL) | 4.54 mA (VDDO) | 5 mA | 15 mA |
|---|---|---|---|---|---|
| ss | -34.0 dB | -23.3 dB | -23.4 dB | -23.4 dB | -19.6 dB |
| tt | -29.9 dB | -24.8 dB | -24.3 dB | -24.4 dB | -28.1 dB |
| ff | -26.1 dB | -24.8 dB | -24.5 dB | -24.6 dB | -26.7 dB |

Without XCP the same bench gave -16.9, -21.8 and -26.2 dB at 5 mA (ss, tt, ff). The rejection in the supply bench's transient, with the VCO and buffers as load, is given in supply-jitter.md.

## Third cut: vref in two sections

Cause: the bias block's mirror passed its supply ripple to vref at -38 dB (tt), and both regulators doubled it onto their outputs, -33.6 dB on VDDL from the bias block's supply alone (AC, the bias block and the regulators on separate supplies). In the supply bench this gave 126 uV of the VDDL ripple pp, and with it about a fifth of the VCO's and the output path's share.

Fix: vref leaves the bias block through a second section, 12 kohm (XRVS) into 8.5 pF, after the first 12 kohm with 8.5 pF (bias-noise.md). The bias block's share on VDDL fell to -45 dB at tt. The regulators' input pairs feed part of their gate ripple back onto vref through Cgd, which cancels part of the pass device's own feedthrough, and the second resistor lets more of it through. A 1 nF ideal capacitor on vref had lowered the rejection from -24.9 to -19.2 dB at tt in a scratch copy. A transistor switch shorts XRVS while the bias block's hold is high, for about 2 us after en, so that the start-up is that of one section.

benches/ldo.sp, the rejection with the whole supply rippled (runs build/biasnoise/ldo0_CORNER with the earlier bias block and ldo4_CORNER with this one):

| corner | VDDL, 5.90 mA | VDDO, 4.54 mA | 0 mA | 5 mA | 15 mA | start-up |
|---|---|---|---|---|---|---|
| tt, earlier | -24.8 dB | -24.3 dB | -29.9 dB | -24.4 dB | -28.1 dB | 0.99 us |
| tt | -27.1 dB | -26.7 dB | -31.8 dB | -26.8 dB | -28.5 dB | 0.99 us |
| ss, earlier | -23.3 dB | -23.4 dB | -34.0 dB | -23.4 dB | -19.6 dB | 1.43 us |
| ss | -22.4 dB | -22.9 dB | -35.0 dB | -22.7 dB | -18.0 dB | 1.43 us |
| ff, earlier | -24.8 dB | -24.5 dB | -26.1 dB | -24.6 dB | -26.7 dB | 0.75 us |
| ff | -28.7 dB | -28.2 dB | -29.0 dB | -28.3 dB | -31.5 dB | 0.75 us |

The 1 to 15 mA load step droops by up to 1.4 mV more and settles up to 38 ns later (ss, 444 against 406 ns).

At ss the rejection fell by 0.5 to 1.6 dB, since there the bias block's share had partly cancelled the regulators' own, and it still clears the 18 dB (VDDL) and 20 dB (VDDO) that the supply budget asks at the instances' own loads. XCP was swept again with the new vref (AC, the regulators' supply alone, both loads): 0.4 pF and 0.8 pF gave -20.2 and -23.1 dB at ss, -26.8 and -23.9 dB at tt, -31.6 and -25.1 dB at ff on VDDL, so 0.6 pF stays.
