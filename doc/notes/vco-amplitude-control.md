# VCO: amplitude over corners and the top trim code

## Cause

The first design capped the amplitude with a 320:1 NMOS mirror of a reference taken from vddl through 55 kohm. At ff and -40 C that cap was 1.19 to 1.25 V differential peak, with the drains at 1.64 V, while ss at 125 C reached only 0.43 V at the top vbm code. Three things moved the cap the wrong way at once:

- the reference current (vddl - Vgs)/R rose at ff (rppd 10 % low) and fell at ss, against a coil loss that is 20 % lower at -40 C and 29 % higher at 125 C;
- the 1 um reference diode and the 5 um fingers of the tail device gave a ratio of 345 instead of 320, and the 0.5 um tail device rose from 4.0 to 4.6 mA between 0.2 and 0.5 V of tail voltage;
- at ss the tail sat at 0.1 to 0.2 V, in the sink's triode region, so the sink did not limit there at all and the main pair was too weak at vbm = 0.55 V.

For the same band the amplitude per mA of tail current was 1.65 times higher at ff, -40 C than at ss, 125 C. Keeping the top code under 0.95 V at ff and above 0.75 V at ss therefore needs a tail current about 1.45 times higher at ss, 125 C than at ff, -40 C. No reference made from rppd reaches that, because rppd is 10 % high at ss and 10 % low at ff.

| attempt | current ratio ss 125 C / ff -40 C |
|---|---|
| (vddl - Vgs) / R, first design | 0.8 |
| PTAT, n vt ln 8 across rppd, MOS in moderate or weak inversion | 1.20 to 1.28 |
| PTAT with a resistor across the core diode to steepen it | 1.31 |

## Fix

The tail current comes from a PTAT core through a 124:1 mirror with equal 5 um fingers (XMR 10 um, XMT 1240 um), and the 1240 um tail device stays near saturation at a 0.15 V tail. A 45 kohm resistor across the mirror diode (XRST) takes Vgs/R from the diode's 48 uA: an eighth at 125 C, a fifth at 27 C and about a third at -40 C, where Vgs is highest. With it the VCO draws 1.43 times more current at ss, 125 C than at ff, -40 C. An amplitude limiter takes the rest: two peak followers on the tank, a replica at the same current, and a weak-inversion pair that steers up to 36 uA away from the tail mirror's diode once the amplitude passes about 0.9 V. It acts only near the top codes in the fast and cold corner, and leaves the trimmed operating point to vbm.

| attempt | current ratio ss 125 C / ff -40 C |
|---|---|
| PTAT core, 45 kohm across the mirror diode (the design) | 1.43, VCO current at the kept codes |

The limiter first rang at ff, with the amplitude swinging between 0.5 and 1.0 V for 30 ns. The followers' hold node fell at only 27 mV/ns after an overshoot, and the main gates' 10 kohm bias took 27 ns to settle. The followers' sink went from 6 to 24 uA, the replica was made the same device at the same current, and the gate bias resistors went to 4 kohm.

## Results

| corner | top code (31) | kept code | amplitude at the kept code | drain peak, every run | VCO current at the kept code | run |
|---|---|---|---|---|---|---|
| tt | 0.843 V | 18 | 0.753 V | 1.414 V | 3.563 mA | build/vco2/final_rows_tt |
| ss, 125 C | 0.791 V | 25 | 0.738 V | 1.402 V | 4.438 mA | build/vco2/final_rows_ss |
| ff, -40 C | 0.884 V | 12 | 0.781 V | 1.437 V | 3.094 mA | build/vco2/final_rows_ff2 |

Band 8, vtune 0.6 V, vbm DAC 0.15 to 0.55 V, schematic. The drain peak is the highest drain voltage in the last window of every run of the corner, and only it was recorded. With the main gates swinging about 0.35 V around vbm, the largest gate-to-drain voltage is about 1.5 V (ff, lowest codes), below the 1.65 V that the SG13G2 process specification (section 2.1) allows between gate and source of an lv device, and below its drain breakdown of at least 2.0 V.

## Run

benches/vco.py --rows through sim/runbench.py. The first design's figures came from scratch transient runs of the vco bench deck at tt, ss and ff, band 8, vtune 0.6 V, codes 15 and 31, and the reference ratios from DC runs of the cores alone at -40, 27 and 125 C.
