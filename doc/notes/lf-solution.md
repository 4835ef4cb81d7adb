# Loop filter values

The filter keeps the starting values: R1 = 14 kΩ, C1 = 25 pF, C2 = 1.0 pF, R3 = 6 kΩ and C3 = 0.2 pF, with Icp = 100 µA and N = 24. model/loopfilter.py solves the filter as one network, with the varactor load on vtune in parallel with C3, and gives the figures below for Kvco = 180 MHz/V.

| case | crossover (MHz) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|
| nominal, 0.3 pF load | 1.60 | 2.47 | 61.2 |
| Kvco ×0.85, 0.2 pF | 1.39 | 2.09 | 61.5 |
| Kvco ×0.85, 0.45 pF | 1.38 | 2.13 | 59.2 |
| Kvco ×1.3, 0.2 pF | 2.05 | 3.18 | 62.3 |
| Kvco ×1.3, 0.45 pF | 2.00 | 3.24 | 59.3 |

Over Kvco ×0.85 to ×1.3, rppd ±12 %, cap_cmim ±10 % and 0.2 to 0.45 pF of load, the bandwidth stays within 2.07 to 3.26 MHz and the margin at or above 57.4°. Icp follows vref over an rppd resistor, so it moves against R1 and R3. The pump current also moves with vcp, by -8 % at 0.3 V to +7 % at 0.9 V at the worst corner, and with that added the range is 1.95 to 3.43 MHz with at least 56.6°.

Kvco here is the plan's figure. The model rows take the slope measured at each corner, and the values above must be solved again once the VCO bench gives it.

The VCO bench puts the varactor load on vtune at 0.10 pF. With that load and the plan's Kvco the loop has 1.62 MHz crossover, 2.42 MHz bandwidth and 63.3°, and the spread above gives 2.05 to 3.26 MHz with at least 57.4°.

The first VCO runs at tt (band 10, trim 25, 40 ns runs) gave local slopes of 127 MHz/V from 0.4 to 0.5 V, 31 MHz/V from 0.5 to 0.7 V and 11 MHz/V from 0.7 to 0.8 V. At 127 MHz/V the filter still gives 1.75 MHz and 61° (1.48 to 2.33 MHz, at least 53.6° over the spread). At 31 MHz/V it gives 0.62 MHz and 39°, which misses both rows, and no pump code can make up a factor of six. The filter values stay as they are until the VCO's slope across the window is settled.

## Layout of the parts

| part | device | size |
|---|---|---|
| R1 | rppd | w 1 µm, l 54.2 µm |
| C1 | 4 × cap_cmim | 64.5 × 64.5 µm each |
| C2 | cap_cmim | 25.8 × 25.8 µm |
| R3 | rppd | w 1 µm, l 23.1 µm |
| C3 | cap_cmim | 11.5 × 11.5 µm |

The rppd lengths include the head resistance, checked by a DC run at res_typ (13.69 kΩ for 53 µm, 5.85 kΩ for 22.5 µm).

## Precharge

While pre is high, an amplifier inside lf holds vcp at vmid and C1 charges through R1 with a time constant near 0.35 µs. vtune follows vcp through R3, and the BAND state's 4.5 µs leaves C1 within a few millivolts of vmid. The amplifier is off while pre is low. doc/notes/lf-precharge.md gives the circuit and its figures.
