# Reset pulse width

The first reset path used a NAND and three inverters at L = 0.4 um. The up and down pulses at zero phase error were 460 ps wide, which doubles the time the pump's mismatch and switching charge act on vcp each cycle. Minimum-length delay inverters brought this to 295 ps at tt.

The flip-flop output inverters, pre-drivers, NAND and rst driver were then widened and the delay inverters removed. The loop through the flip-flops alone gave pulses of 207 ps at tt, 296 ps at ss and 154 ps at ff (up at 0.6 V, steering switches as load). A delay stage of two minimum-length inverters has since been put back as a stated design value, with pulses of 275 ps at tt, 383 ps at ss and 209 ps at ff (pfd-reset-delay.md).

A faster version, with the rst NOR taken from the flip-flops' internal nodes and the original small pre-drivers, gave 158 ps at tt, but the up pair then never fully switched within the pulse. The up switch passed 10.5 fC a cycle against 14.8 fC for the down switch at zero skew, a 42 ps offset, so that version was dropped.

Without the delay stage, the net charge followed the skew linearly through zero. At tt the slope was 0.12 to 0.13 fC/ps from -20 to +20 ps. The lock search measured the local slope over ±5 ps as 110 µA at tt, 102 µA at ss, 123 µA at ff, 117 µA at sf and 132 µA at fs, against a pump current of 100 to 107 µA, so there was no dead zone.

Run: scratch decks at skews of -20 to +20 ps (tt, vcp held at 0.6 V, 2 ps steps), and the lock search of benches/spur.py at every corner.
