# VCO: start-up

The auxiliary pair starts the tank alone. At trim code 0 (vbm 0.15 V) the main pair does not conduct, and the auxiliary pair, held by its PTAT limit to 2.3 to 2.7 mA at the operating point, gives enough negative conductance to start from a 10 mV imbalance at every corner and holds the tank below the amp_ok threshold. At the top code the main pair adds its own gain and the tank starts within 2 ns. The logic starts the VCO at the top code and trims it while it runs, so the bench's trim and frequency runs start with a 2 mA kick, and the starts with no kick run separately (`benches/vco.py --start`, and in the whole table).

## Cause

The first auxiliary pair (8 um, about 0.3 mA) and a main pair gated below threshold gave far less than the 7 mS per device that the loaded tank needs. The loaded tank is about 290 ohm differential at 6 GHz at tt and 230 ohm at ss, 125 C (4.35 mS, from the tank's admittance with the auxiliary pair off). Transient runs at tt with a 0.5 mA kick decayed at every vbm up to 0.55 V.

Later the auxiliary pair was weakened on purpose (gates at a third of the swing), so that it could not hold the amplitude alone. In a light deck of that VCO (its real loads, ideal supplies and biases) a 10 mV start decayed at code 0 at ss and at every vbm up to 0.4 V at ff (build/vco2/b1 and b14_orig_ff).

## Fix

The auxiliary pair is 128 um wide and takes about 0.7 of the swing through 0.6 pF, and XMAS limits it to a PTAT current that is larger at 125 C, where the tank's loss is highest (vco-aux-throttle.md).

## Results

A start with no kick: 7 fC across the tank, 10 mV on its 0.7 pF, at band 8 and vtune 0.6 V. The start time is the end of the first 1 ns window whose amplitude reaches 90 % of the amplitude over the last 6 ns of a 60 ns run.

| corner | aux at the operating point, code 0 | code 0 starts | start time | amplitude | code 31 starts | start time | amplitude | run |
|---|---|---|---|---|---|---|---|---|
| tt | 2.42 mA | yes | 5 ns | 0.434 V | yes | 2 ns | 0.843 V | build/vco2/start_tt |
| ss, 125 C | 2.71 mA | yes | 11 ns | 0.292 V | yes | 2 ns | 0.789 V | build/vco2/start_ss |
| ff, -40 C | 2.26 mA | yes | 4 ns | 0.526 V | yes | 2 ns | 0.883 V | build/vco2/start_ff |

## Run

benches/vco.py --start through sim/runbench.py (start_ok_code0, start_ns_code0, start_amp_code0_v and the same for code 31), schematic. The tank loss came from a small-signal admittance run across the tank with the VCO's real loads (build/vco2/b2).
