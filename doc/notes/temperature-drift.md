# Frozen codes over temperature

The logic calibrates trim and band once, at whatever temperature the die has at power-up, and then holds both codes while the loop is locked. `make drift` (benches/drift.py) checks that hold on the VCO bench: at each calibration temperature it runs the trim search and picks the band nearest 6.0 GHz at vtune 0.6 V, as TRIM and BAND would, and then runs the VCO with those codes frozen at -40, 27 and 125 C. Lock holds where 6.0 GHz stays inside the band's 0.4 to 0.8 V window, and amp_ok where the differential amplitude stays above the detector's 0.70 V. Every figure is a schematic run at the tt process corner (build/drift/tt).

## Results

| calibrated at | codes | run at | band window, 0.4 to 0.8 V | amplitude | lock | amp_ok |
|---|---|---|---|---|---|---|
| -40 C | band 6, trim 23 | -40 C | 5.954 to 6.042 GHz | 0.736 V | holds | high |
| -40 C | band 6, trim 23 | 27 C | 5.927 to 6.008 GHz | 0.814 V | holds | high |
| -40 C | band 6, trim 23 | 125 C | 5.877 to 5.956 GHz | 0.883 V | lost | high |
| 27 C | band 6, trim 18 | -40 C | 5.985 to 6.079 GHz | 0.642 V | holds | low |
| 27 C | band 6, trim 18 | 27 C | 5.959 to 6.043 GHz | 0.761 V | holds | high |
| 27 C | band 6, trim 18 | 125 C | 5.908 to 5.982 GHz | 0.837 V | lost | high |
| 125 C | band 5, trim 15 | -40 C | 6.040 to 6.150 GHz | 0.506 V | lost | low |
| 125 C | band 5, trim 15 | 27 C | 6.026 to 6.114 GHz | 0.703 V | lost | high |
| 125 C | band 5, trim 15 | 125 C | 5.973 to 6.051 GHz | 0.794 V | holds | high |

## Run on this tree's netlists

`make drift` (tt) was run again on the netlists of c98bd56, after the bias block's slow line filters and the obuf resizing (build/drift/tt, with the calibration at 125 C repeated in build/lead/drift_pre/tt). It stopped before its table was complete, because two VCO runs at 125 C were still moving in frequency at the end of their repeat (32 ns), where the first run's had settled:

| calibrated at | codes | run at | band window, 0.4 to 0.8 V | amplitude | lock | amp_ok |
|---|---|---|---|---|---|---|
| -40 C | band 6, trim 22 | -40 C | 5.961 to 6.050 GHz | 0.721 V | holds | high |
| -40 C | band 6, trim 22 | 27 C | 5.934 to 6.016 GHz | 0.801 V | holds | high |
| -40 C | band 6, trim 22 | 125 C | 5.887 to 5.961 GHz | 0.858 V | lost | high |
| 27 C | band 6, trim 18 | -40 C | 5.984 to 6.079 GHz | 0.634 V | holds | low |
| 27 C | band 6, trim 18 | 27 C | 5.959 to 6.047 GHz | 0.758 V | holds | high |
| 27 C | band 6, trim 18 | 125 C | no figure: band 6 at 0.4 V still moving, 5.9085 then 5.9117 GHz | | | |
| 125 C | trim 15 (lowest passing code 13, 0.715 V) | | no band: band 0 at 0.6 V still moving, 6.2291 then 6.2331 GHz | | | |

The two failures of the first run stand on this tree: band 6 chosen at -40 C loses 6.0 GHz at 125 C, and the trim kept at 27 C gives 0.634 V at -40 C, under the detector's threshold. At 125 C the frequency runs now drift by 5e-4 to 6e-4 over their last windows, against the 2e-4 that measure_vco asks; whether the tank or the slower bias lines drift was not split. These runs are listed under temperature-drift in signoff/pending.

## Failures met

### Band window over the whole range

Cause: band 6 moves down by about 80 MHz from -40 to 125 C (about 80 ppm/K), while its 0.4 to 0.8 V window spans 80 to 90 MHz, so a band chosen cold or at room temperature cannot reach 6.0 GHz hot, and band 5, chosen hot, cannot come down to 6.0 GHz at 27 C or below. Only the calibration temperature itself and a small move from it hold lock. vtmon then flags vtune, and the logic raises lol in LOCKED (a new band needs a new calibration). Fix: not made. Either vbv gets a temperature slope against the tank's drift, or the window must be wider than the drift, or the logic must step the band while locked, which the plan does not allow.

### Amplitude on cooling

Cause: the trim code kept at 27 C (the lowest passing code plus two LSB) gives 0.642 V at -40 C, and the code kept at 125 C gives 0.506 V at -40 C, both under the detector threshold, so amp_ok falls while locked and lol rises. This is the case of design-review.md R6: two LSB of margin do not cover a cooling to -40 C with this VCO. Fix: not made. The margin must grow to about four LSB, or the trim must follow temperature.
