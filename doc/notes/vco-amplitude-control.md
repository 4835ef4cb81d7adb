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

The tail current comes from a PTAT core (1.27 times more current at ss, 125 C than at ff, -40 C), through a 90:1 mirror with equal 5 um fingers and a 900 um tail device that stays near saturation at a 0.15 V tail. An amplitude limiter takes the rest: two peak followers on the tank, a replica at the same current, and a weak-inversion pair that steers up to 36 uA away from the tail mirror's diode once the amplitude passes about 0.9 V. It acts only near the top codes in the fast and cold corner, and leaves the trimmed operating point to vbm.

The limiter first rang at ff, with the amplitude swinging between 0.5 and 1.0 V for 30 ns. The followers' hold node fell at only 27 mV/ns after an overshoot, and the main gates' 10 kohm bias took 27 ns to settle. The followers' sink went from 6 to 24 uA, the replica was made the same device at the same current, and the gate bias resistors went to 4 kohm.

| corner | top code (vbm 0.65 V), band 8 | drain peak |
|---|---|---|
| tt | 0.86 V | 1.43 V |
| ss, 125 C | 0.76 V | 1.36 V |
| ff, -40 C | 0.93 V | 1.48 V |

## Run

Scratch transient runs of the vco bench deck at tt, ss and ff, band 8, vtune 0.6 V, codes 15 and 31, with vba and vbv forced in a copy of the bias block and its DAC offset moved to 0.25 V. The reference ratios came from DC runs of the cores alone at -40, 27 and 125 C.
