# Bias start-up

The first start-up circuit sensed the emitter node va and released pg once va rose above an NMOS threshold. At ff and -40 C the operating point settled in a second, low-current state with va still high (the pnp Vbe is about 0.8 V even at a few hundred nA), so the start-up device was off and vref sat at 0.12 V. The sense transistor now looks at the ladder tap at 0.5 V, which only reaches its value when the full mirror current flows. It was widened to 4 um so the weak pull-up loses at every corner.

Run: benches/bias_trim.sp at ff (three bias instances, en from a DC supply) gave vref = 0.120 V before the fix and 0.506 V after. The LDO bench at ff had missed it because its en ramps from zero.

## Slow settling after en

The regulators reached 98 % at 1.84 us (tt) and 2.76 us (ss) from en. Run separately, the regulator settled in 0.02 us with a fixed 0.5 V reference and the bias core (pg) in 0.5 us, so the delay was in the bias outputs. Two causes were found:
1. The 10 uA ladder fed vref through 20 kohm into 3.75 pF plus the regulators' input gates, and the vba and vbv filters (151 kohm, 2.4 pF) charged from the same taps. The ladder current went into charging these capacitors, so l10 crept up with a time constant near 0.7 us.
2. The core amplifier ran on 2 uA mirrored from pg. When the start-up released early (the sense threshold at l10 is only 0.2 V at 125 C), pg took 2 us to reach its value.

Fix: vref has its own 40 uA branch into 12 kohm, the ladder runs at 20 uA, vba, vbv and vbm have two 80 ns filter sections instead of one slow one, and the core amplifier has a 24 uA resistor tail. Result (benches/bias_trim.sp, both regulators on vref at 5 mA): vref settles in 0.71 us (ff) to 1.31 us (ss), vba in 0.87 to 1.51 us, vbm in 0.63 to 1.20 us. benches/ldo.sp gives 0.72 us (ff), 0.94 us (tt) and 1.34 us (ss) for both regulators, and at most 1.31 us at the crossings.

## Overshoot with a strong start-up device

With the faster amplifier but the original 1 um by 1 um start-up pull-down, pg undershot to 0.62 V (final 0.72 V), vref rose to 0.83 V and the regulators' output reached 1.19 V for 0.5 us (tt). The pull-down is now 0.5 um by 1 um. No output overshoots its final value by more than 1 % at any corner.

## Lock-up of the core amplifier

A tail mirrored from pg (16 units) gave a second DC solution at ff (-40 C) and in several mismatch seeds: pg at 0.2 to 0.3 V, vb near vdd and both input devices in triode, because the tail current grew with the core current and pulled the tail node above dia. The tail is now a 18 kohm rppd, whose current cannot grow with pg, so the amplifier always has gain to pull pg back up.

## Low-current state with a larger amplifier

With the 40 um by 4 um input pair, 7 of 12 mismatch seeds settled with vref near 0.19 V: below the pnp turn-on va and vb both equal the current times 250 kohm, the amplifier sees no error, and the sense at l10 (0.19 V) pulls su only part way. XR2A is now 4 % longer than XR2B, so in that region va exceeds vb and the amplifier itself pulls pg down. No seed (30 at tt) and no corner has settled in a wrong state since.

Runs: scratch start-up decks (bias with two regulators, en through 200 ohm) at tt, ss and ff, scratch DC and mismatch decks at tt, and benches/bias_trim.sp and benches/ldo.sp at all seven corner and temperature cases.

## Start-up refired by a load on the ladder

### Cause

The sense transistor looked at the ladder tap l10, and the loop filter's first precharge tied vmid, two taps above it, to C1 at 0 V. At ff and -40 C the ladder collapsed, the sense released su, the start-up pulled pg down again, and VDDL rose 118 mV and vref 57 mV above their settled values (benches/lf_precharge.sp with the first lf and bias, ff).

### Fix

The sense has its own branch, four mirror units (2 µA at tt) into a 250 kΩ rppd (XRSN), which sits at the ladder's 0.5 V with the same resistor type and current density, so the thresholds and the low-current behaviour are those of l10. Nothing outside the block connects to it. The loop filter's precharge also no longer loads vmid (doc/notes/lf-precharge.md).

### Results

| bench, corner | su during precharge (V) | VDDL deviation (mV) | vref deviation (mV) |
|---|---|---|---|
| lf_precharge, ff -40 C, first version | 0.75 | 118 | 57 |
| lf_precharge, tt | 0.0008 | 0.23 | 0.11 |
| lf_precharge, ss 125 C | 0.0007 | 0.18 | 0.09 |
| lf_precharge, ff -40 C | 0.0009 | 0.31 | 0.15 |

The start-up from en is about as fast as with the sense on l10. benches/bias_trim.sp gives vref settled in 0.73 µs at ff, 0.97 µs at tt and 1.40 µs at ss, and benches/ldo.sp at ss gives 1.43 µs for both regulators, against 1.39 µs with the sense on l10 in the same bench. A 200 kΩ sense resistor, which releases the start-up later, gave 1.40 µs, but it leaves only 0.4 V on the sense gate at ff and -40 C, so the 250 kΩ that matches l10 was kept.

## Slow line filters

The line filters are now slow (bias-noise.md), so a start timer (XRU with XCU, about 1.5 us) raises hold after en, and vba, vbv and vref charge through their bypasses during the LDO state while the trim buffer drives vbm. The buffer's tail hangs on pg, and a 120u/1u tail device slowed the regulators' start at ss from 1.43 to 1.48 us, against an LDO state of 1.47 us at a 255 MHz reference. A 60u/0.5u device and a wider bypass switch across XRVS brought it back to 1.43 us (benches/ldo.sp at ss, runs build/biasnoise/ldo2_ss and ldo4_ss). benches/bias_trim.sp, with fast rising 1.5 us after en, gives vref settled in 0.74 (ff) to 1.42 us (ss), vba in 0.78 to 1.84 us and vbm in 0.40 to 0.70 us (runs build/biasnoise/trim12_CORNER).
