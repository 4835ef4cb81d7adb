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
