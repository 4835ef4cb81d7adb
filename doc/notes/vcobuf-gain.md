# vcobuf: no gain at 6 GHz on 1.0 V

vcobuf is a current-mode buffer between the tank and a divider's first stage. The tank is AC-coupled (74 fF MIM, 21 kohm rppd to an internal gate bias of about 0.76 V) into an NMOS pair (12 um / 0.13 um) with rppd loads of about 0.9 kohm to vdd. The tail is an NMOS mirror, 20 times a 2 um / 0.26 um diode fed about 65 uA through rppd, so the tail current follows the rppd corner and the load drop with it. The pair gates sit about 0.17 V above the diode, on a second rppd in the bias branch, so that the tail keeps some headroom where the two gates cross. One instance on VDDL clocks prediv, and one on VDDO clocks odiv. The outputs are not meant to drive a stacked latch directly. They swing from about 0.9 V down to about 0.25 V, with a common mode near 0.57 V, and prediv takes them through its own MIM pair.

## Cause

The first version was a chain of self-biased CMOS inverters: an input inverter of 1 um / 2 um, a second stage of 2 um / 4 um with a cross-coupled pair of 0.5 um / 1 um inverters between the two sides, and an output stage of 3 um / 6 um. At tt, 6 GHz, with 0.73 V peak to peak at the gate, the input inverter gave only 0.39 V peak to peak. The self-biased inverter sits at its trip point near 0.5 V, where the lv devices are hardly above threshold. The cross-coupled pair then held the second stage latched and the output stayed near 1.0 V (vcobuf alone into 10 fF, 6 GHz differential sine of 0.4 V a side through 200 ohm, tt, VDDL 1.0 V).

Cutting the chain to two stages at a fanout of 1 (3 um / 6 um each) gave a full swing into the TSPC prediv clock up to 8 GHz at ss, with an input load of 12 fF and 8.7 kohm at 6 GHz (tt). That version was dropped with the TSPC divider, because no CMOS gate may run at the VCO rate (architecture.md, Divider technology).

The first current-mode cut (pair 4 um, tail 12 times a 1 um diode, gates at 0.75 V, loads of about 0.7 kohm) gave only 0.31 V peak to peak a side at ss and 6.9 GHz, with 0.35 mA. Its tail node sat at 0.09 V at the balance point, so the mirror was in triode for much of each cycle and gave half its design current.

## Fix

The tail was widened to 40 um (20 times a 2 um diode), the pair to 12 um, and the loads to 2 um wide rppd of about 0.9 kohm. Gates biased straight at the diode voltage left the tail in triode where the gates cross (0.39 V a side at 0.44 mA), and a second rppd in the bias branch now lifts them by about 0.17 V. The swing at ss, 6.9 GHz, into the prediv clock input rose to 0.61 V peak to peak a side, which is 0.3 V of amplitude a side. The swing is limited by the pair's switching within the half period rather than by the tail current, so the last step took both more current and a wider pair, at about 4 fF more tank load.

| attempt | change | swing a side at ss, 6.9 GHz | current | run (build/frontdiv/) |
|---|---|---|---|---|
| 1 | pair 4 um, tail 12:1 from a 1 um diode, gates at 0.75 V, loads 0.7 kohm | 0.31 V | 0.35 mA | q_ss |
| 2 | 2 um diode, tail 24 um, gates at 0.75 V | 0.39 V | 0.47 mA | r_a_ss |
| 3 | gates at the diode voltage, pair 6 um, tail 32 um, loads 2 um wide, 0.7 then 1.0 kohm | 0.34 V, then 0.39 V | 0.44 mA | r_v3_ss, r_h_ss |
| 4 | pair 8 um, gates lifted 0.1 V (9 um rppd above 3 um) or 0.17 V (7 um above 5 um) | 0.50 V or 0.53 V | 0.60 or 0.67 mA | r_h6_ss, r_h7_ss |
| 4b | attempt 4 with 0.17 V, into the present prediv | 0.55 V | 0.66 mA | vbc4_ss69 |
| 5 | pair 12 um, or tail 40 um with 0.9 kohm loads, or both | 0.57 V, 0.58 V, 0.61 V | 0.73, 0.76, 0.86 mA | cmp_va1, cmp_va2, cmp_va3 |

Attempts 1 to 4 drove earlier prediv versions. Attempt 5 with both changes is the present schematic.

## Results

Scratch deck build/frontdiv/vbchar2.tpl: the tank source of benches/prediv_speed.sp (a steady sine of 0.4 V a side about VDDL through 200 ohm), vcobuf on its own VDDL source, loaded by the present blocks/prediv.sp. The input load is the fundamental of the tank current over the fundamental of the input voltage over 20 cycles. Schematic of blocks/vcobuf.sp and blocks/prediv.sp as they stand.

| corner | frequency | output low to high, each side | swing a side, peak to peak | common mode | current | tank load, each side (C, parallel R) | run |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.00 V | 6.0 GHz | 0.23 to 0.93 V | 0.70 V | 0.58 V | 1.03 mA | 18.5 fF, 7.3 kohm | build/frontdiv/vbc5_tt6 |
| tt, 27 C, 1.00 V | 6.9 GHz | 0.24 to 0.91 V | 0.68 V | 0.57 V | 1.04 mA | 18.1 fF, 6.3 kohm | build/frontdiv/vbc5_tt69 |
| ss, 125 C, 0.98 V, rppd wcs | 6.0 GHz | 0.27 to 0.91 V | 0.64 V | 0.59 V | 0.85 mA | 17.3 fF, 7.7 kohm | build/frontdiv/vbc5_ss6 |
| ss, 125 C, 0.98 V, rppd wcs | 6.9 GHz | 0.28 to 0.89 V | 0.61 V | 0.59 V | 0.86 mA | 16.9 fF, 6.7 kohm | build/frontdiv/vbc5_ss69 |
| ff, -40 C, 1.02 V, rppd bcs | 6.0 GHz | 0.21 to 0.95 V | 0.74 V | 0.57 V | 1.23 mA | 19.6 fF, 7.4 kohm | build/frontdiv/vbc5_ff6 |
| ff, -40 C, 1.02 V, rppd bcs | 6.9 GHz | 0.21 to 0.93 V | 0.72 V | 0.56 V | 1.24 mA | 19.2 fF, 6.2 kohm | build/frontdiv/vbc5_ff69 |

The prediv clock input that vcobuf drives is about 20 fF a side (20.7 fF at tt and 20.1 fF at ss, small-signal at the DC operating point at 6 GHz, build/frontdiv/cin2_tt and cin2_ss). The tank load stays under the 30 fF limit at every corner, and the swing is at least 0.61 V peak to peak a side (0.3 V of amplitude a side) at every corner up to 6.9 GHz. The supply current is 1.03 mA at tt, so the two instances take 2.1 mW, and 2.5 mW at ff.
