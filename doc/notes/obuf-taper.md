# obuf: taper too steep for 3 GHz at 1.0 V

This note records the first taper of obuf (enable port `en`, self-biased input). The present obuf is a five-stage taper with a clamp on `stopped`, described in the note on the conversion to CMOS (odiv-converter.md).

The first taper (1u/2u, then a NOR with 2.5u and 10u, 6u/12u and 14u/28u into 150 fF) did not toggle at tt with a full-swing 3.06 GHz input. The first inverter drove about five times its own size and its output moved only 0.15 to 0.83 V in half a period.

The fix is six stages at a fanout of about 2 (2u/4u self-biased, the enable NOR with 2u and 8u, then 3u/6u, 6u/12u, 12u/24u and 24u/48u). It now toggles at tt, ff, sf and fs with 45 to 50 ps 10 to 90 % edges at the load, but the duty cycle is 54 to 63 % and the ss corner still reaches only 70 %. The chain is not balanced yet, and the self-bias had not settled within the 2 to 5 ns window of that run.

Runs: ob_bench.sp (obuf alone, 3.06 GHz square through 100 ohm, 150 fF) at the five corners.
