# VCO: auxiliary pair, start-up and throttling

The auxiliary pair (XM3, XM4, 128 um) takes its gate bias from vba = 1.0 V through 20 kohm and about 0.7 of the opposite drain's swing through 0.6 pF. Its common source returns through the 30 ohm rppd source resistor XRS and the series device XMAS to the main pair's tail, whose sink is shared. XMAS is a 48:1 copy of the diode XMAR, which carries 39 uA (tt) from the PTAT core, so the pair's current is limited and rises with temperature: 2.71 mA at ss, 125 C, 2.42 mA at tt and 2.26 mA at ff, -40 C at the operating point of code 0 (benches/vco.py --start, build/vco2/start_ss, start_tt and start_ff). vba at 1.0 V keeps XMAS in saturation, so the limit, not vba, sets the pair's current. XMAS's source sits on the tail, so the limit falls as the main pair's pulses lift the tail, and the source resistor and the pair's own rectification take the rest.

## Cause

The first pair (150 ohm to the tail, 0.15 pF of gate coupling, vba 1.0 V) gave about a third of the swing to its gates, and it could not start the tank alone. At ss, 125 C and trim code 0 it drew 2.26 mA at the operating point and a 10 mV start decayed. At code 31 its cycle average fell only from 2.03 to 1.71 mA.

A source resistor that returns to the shared tail throttles the pair only by the rise of the tail, and at the kept codes that rise is 0.1 to 0.2 V. A stronger gate coupling, which the start at ss needs, lets the pair rectify its own swing, which raises its current by about as much. A pair weak enough not to reach the amp_ok threshold alone at code 0 in the fast and cold corner does not start the tank at ss. The attempts below ran the VCO with its real loads (both buffers and the peak detector), an ideal 1.0 V vddl and ideal vbm, vba and vbv, from a 10 mV start or a 2 mA kick.

| attempt | start at code 0, ss | steady / start-up current at the kept codes | fault |
|---|---|---|---|
| 25 to 150 ohm to the tail, 0.15 to 0.6 pF, vba 0.55 to 1.0 V | only from 0.6 pF and vba 0.7 V up | 0.77 to 1.12 at vbm 0.55 V, 0.65 at 0.65 V (ss) | the pair alone holds 0.79 to 0.86 V at code 0 at ff, past the threshold |
| pair that steers the aux gate bias from the limiter's detector | yes | no change within 20 ns | 1.4 pF of gate to move through 100 to 400 kohm, and a DC current out of vba, whose filter has 240 kohm |
| switch in the source path, opened by a detector above about 0.5 V | yes | 0.01 at vbm 0.5 V and above (ss) | at vbm 0.45 V the amplitude swings between 0.26 and 0.73 V |
| switch in the source path, opened when the tail passes a replica of the sink at a 2.5 mA budget | yes | 0.01 to 0.29 (ss) | at ff the codes from vbm 0.24 to 0.34 V relax between 0.3 and 1.5 V, so the trim search sees them still moving |
| PTAT limit XMAS with vba 0.8 V | yes | 0.69 (ss, code 24, bench) | XMAS in triode, so the limit did not follow the PTAT current (2.3 mA at both ss and ff) |
| PTAT limit XMAS with vba 1.0 V, the design | yes | 0.58 (ss) to 0.69 (ff) | the 1/3 target is not met |

The switches cut the pair as soon as the main pair conducted. At the codes where the main pair cannot yet hold the tank alone (the class-C start-up problem), the amplitude then collapsed and the pair restarted it. A throttle that follows only the tail keeps every code settled.

## Fix

The pair starts the tank alone at code 0 at every corner and holds it below the 0.70 V threshold there, so the trim lands above the codes the pair could hold alone. At the kept code the pair keeps 0.58 to 0.69 of its start-up current, and the architecture's limit of a third is not met. A sharper throttle needs the main pair to hold the tank alone at the codes where the pair gives way, which this main pair does not do at ff.

## Results

| corner | kept code | aux at the operating point | aux in steady state | VCO current | aux share | steady / start-up | run |
|---|---|---|---|---|---|---|---|
| tt | 18 | 2.384 mA | 1.487 mA | 3.563 mA | 41.7 % | 0.624 | build/vco2/final_rows_tt |
| ss | 25 | 2.451 mA | 1.421 mA | 4.438 mA | 32.0 % | 0.580 | build/vco2/final_rows_ss |
| ff | 12 | 2.257 mA | 1.559 mA | 3.094 mA | 50.4 % | 0.691 | build/vco2/final_rows_ff2 |

Run: benches/vco.py --rows through sim/runbench.py, the kept code's trim run (band 8, 0.6 V, 2 mA kick): operating point and the last 6 ns of 32 ns, schematic. The attempts came from light decks in build/vco2 (b1, b4 to b15).
