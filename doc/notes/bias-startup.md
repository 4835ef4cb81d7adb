# Bias start-up at -40 C

The first start-up circuit sensed the emitter node va and released pg once va rose above an NMOS threshold. At ff and -40 C the operating point settled in a second, low-current state with va still high (the pnp Vbe is about 0.8 V even at a few hundred nA), so the start-up device was off and vref sat at 0.12 V.

Fix: the sense transistor now looks at the ladder tap at 0.5 V, which only reaches its value when the full mirror current flows. It was widened to 4 um so the weak pull-up loses at every corner.

Run: benches/bias_trim.sp at ff (three bias instances, en from a DC supply) gave vref = 0.120 V before the fix and 0.506 V after. The LDO bench at ff had missed it because its en ramps from zero.
