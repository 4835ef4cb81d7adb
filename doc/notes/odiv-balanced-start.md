# odiv: divider held in its balanced state

This note records the first cut of odiv (one clock input `ck`, no `stopped` port). The present netlist keeps the 5 % long master load for the same reason; its divider and results are in the note on the current-mode odiv.

The current-mode divide-by-2 did not toggle in simulation at all. The circuit is exactly symmetric, so the operating point puts both outputs of each latch at the same voltage and nothing in a noiseless transient breaks that. At ss the balanced state was also stable (the differential stayed at 10 mV for 10 ns), so noise alone would not be a safe start either.

The fix has two parts. One master load resistor is drawn 5 % long, which seeds a few millivolts of differential at power-up (the coupling capacitors after the divider remove the offset). The hold pair was widened from 1.5 um to 2 um, and the clock switches from 2 um to 3 um, so that the balanced state is unstable at ss 6.12 GHz and the divider starts within 2 ns.

Runs: scl3.sp without initial conditions, ss 125 C at 6.12 GHz, widths swept.
