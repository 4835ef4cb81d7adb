# odiv: first divide-by-2 speed at 1.0 V

This note records the first cut of odiv, whose latch pair had tail switches on a single-ended clock. The present divide-by-2 is described in the note on the current-mode odiv.

A single-ended TSPC divide-by-2 on 1.0 V stopped dividing near 5.5 GHz at tt and 4.5 GHz at ss (125 C), driven from an ideal 6 GHz clock with 46 ps edges. A differential C2MOS master-slave latch pair with keepers failed even at 3 GHz at tt, because each latch write fights its keeper and the clocked inverters are stacked. The lv devices have a threshold near 0.45 V, so at 1.0 V every static CMOS gate runs with little overdrive.

The fix is a resistor-loaded current-mode (SCL) latch pair with clock switches in the tails and no tail source, which fits the 1.0 V headroom. With complementary sine clocks of 0.3 V amplitude it divides correctly up to 10 GHz at tt and at 6.5 GHz at ss, for about 0.2 mA.

Runs: scratch decks tspc.sp, div1i.sp and scl3.sp in the output-path run folder, corners tt (27 C) and ss (125 C), VDDO 1.0 V.
