# prediv: stacked SCL latch does not regenerate on 0.98 V

The first current-mode cut of prediv used the textbook latch: rppd loads, a data pair and a hold pair, a clock pair below them, and an NMOS mirror as the tail source, with the clock DC-coupled from vcobuf. It did not divide at all at ss, and not even at 1 GHz once the clock was AC-coupled.

## Cause

The stack does not fit under 0.98 V with lv devices. An lv NMOS (1 um / 0.13 um, Vds 0.5 V) carries 17 uA at Vgs 0.6 V and 42 uA at 0.7 V at tt (scratch deck build/frontdiv/dev.sp, runs dev_tt and dev_ss), so a pair at a useful current needs about 0.65 V of gate-source voltage. With the latch outputs near 0.85 V at the balance point, the pair's sources sat near 0.22 V and the tail node near 0.1 V, where the mirror is deep in triode. The tail then gave 0.16 to 0.2 mA instead of 0.25 mA.

The gain is small as well. A 4 um pair with a 0.3 mA tail and 1.7 kohm loads has a differential gain of only 1.7 at ss (AC analysis, build/frontdiv/xc2_ss), because the lv devices give a gm/I of about 8 at these current densities. A latch at that gain regenerates slowly, and with the clock driving both the data and the hold side partly at once it settled at its balance point. The vcobuf of that time gave only 0.31 to 0.39 V peak to peak a side, so the clock pair never steered the whole current either.

## Fix

The clock NMOS of each latch is now its tail, with its source at vss and no separate current source. Its gate is AC-coupled from the clock (74 fF MIM) and biased through 21 kohm rppd at the voltage of a diode-connected NMOS, so that one clock NMOS conducts and the other is off for most of each phase, and the latch current follows the diode current. vcobuf was redesigned for a larger swing (vcobuf-gain.md). The second stage needed wider pairs than first tried and a load of about 5 kohm to get enough gain at its smaller current, and its clock comes from the first stage slave through its own MIM pair.

Three smaller faults were met on the way. With the converter's second inverter removed to save about 85 ps, div2 started dividing later near the top of the sweep, so the benches now count after 48 input cycles rather than 24 (prediv-speed.md, Start-up). A first stage at 2.5 um with 5 um clock devices, tried to save power, divided only to 6.1 GHz at ss. Last, div2 dropped edges from 7.8 GHz at ss, -40 C while q still divided by 4, because q was high for 55 % of its cycle and div2's input latch, which is open while its clock is low, had too short a phase. The output PMOS of the converter's mirror is now 1.5 times its diode, which brings q's high phase to 45 %.

## Results

Runs are in scratch decks under build/frontdiv/ with the tank source of benches/prediv_speed.sp, at one frequency unless a sweep is named, on the schematic versions listed. A run is listed as failing when the latch outputs did not swing or q did not divide by 4.

| attempt | change | result | run |
|---|---|---|---|
| 1 | stacked latch, mirror tail, clock pair DC-coupled from vcobuf, pairs 1.5 um, 1.6 kohm | no division at 6.9 GHz, ss: first stage outputs move 30 mV, tail node 0.11 V | q_ss |
| 2 | wider mirror and pairs (2 um), or clock pair straight to vss with the DC-coupled clock | no division at 6.9 GHz, ss (outputs move 40 to 50 mV) | r_a_ss, r_b_ss |
| 3 | clock AC-coupled into the stacked latch, gates at 0.85 V, pairs 4 um | no division at 1 GHz, ss; first stage only at 6.9 GHz, tt | r_d_ss1, r_d_tt |
| 4 | clock NMOS as tail with source at vss, AC-coupled, biased at the diode; first stage pairs 4 um, clocks 8 um, 1.6 kohm; second stage pairs 2 um, 2.7 kohm | first stage divides at 6.9 GHz, ss (0.4 V a side); second stage does not (0.05 V) | r_g_ss, r_v3_ss |
| 5 | second stage pairs 4 um, 3.2 kohm | divides by 4 at 6.9 GHz at tt, ss and ff | r_h_tt, r_h_ss, r_h_ff |
| 6 | first stage pairs 3 um, clocks 6 um, 2.2 kohm; second stage 2.5 um, 5 kohm (0.62 and 0.31 mA at tt, down from 0.80 and 0.48 mA) | f_max 8.1 GHz at ss on the speed bench | s_pvA_ss |
| 6b | as 6 with the first stage at 2.5 um and 5 um clocks | f_max 6.1 GHz at ss | s_pvB_ss |
| 7 | converter with one inverter instead of two | converter delay at ss 259 ps to 174 ps; div2's first edge at 33 input cycles at 7.5 GHz, ss | fbdiv1_ss, fbdiv2_ss, one_ss |
| 7b | as 7 with 0.8 fF wire loads on the four clock gate nodes | f_max 8.1 GHz at ss and 7.5 GHz at ss, -40 C, both limited by div2 (4 of 6 edges at 8.5 and 7.8 GHz) while q gave its 12 | final_speed_ss, final_speed_ss_m40 |
| 8 | converter mirror output PMOS 3 um against a 2 um diode | q high 55 % to 45 % at 7.5 GHz, ss; div2 gives all its edges up to 9.0 GHz at ss, -40 C, where it gave 4 of 6 at 7.8 GHz before | conv2_ss, conv3_ss, top_cvH_m40, top_cvF_m40 |

Attempt 8 is the present schematic, and its figures are in prediv-speed.md.
