# odiv: complementary clock from a single-ended input

This note records the first cut of odiv. The present block takes both vcobuf outputs (`ckp`, `ckn`), so the inverted clock described here is gone; see the note on the current-mode odiv.

The latches need two clock phases of at least 0.3 V amplitude about 0.5 V, but vcobuf delivers one. An inverter inside odiv, either DC-coupled or AC-coupled and self-biased, gave the second phase only 0.24 to 0.34 V peak to peak and up to a quarter period late at 6.12 GHz, and the divider stayed balanced. Widening that inverter loads ck and lowers the swing that vcobuf delivers.

A pseudo-differential resistor-loaded pair (ck against a fixed 0.8 V) with a current-source tail gives a strong inverted output (cbn, 0.3 to 0.97 V at tt), while its reference-side output stays weak because the tail node is an AC ground at 6 GHz. The fix takes the in-phase latch clock from ck itself through a coupling capacitor and the inverted one from cbn, both biased at vb2 (about 0.64 V). The latches then divide at tt and ss at 6.12 GHz. Skew between the two phases of up to 40 ps was checked to be harmless.

A cleaner fix is to bring vcobuf's complementary output stage (its dummy) out as a second port and clock the latches from both.

Runs: s1_bench.sp (vcobuf from blocks/, odiv scratch versions) at tt and ss, 6.12 GHz.
