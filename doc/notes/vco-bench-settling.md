# VCO bench: amplitude still moving at the end of a run

## Cause

With the earlier core, runs near the trimmed code failed the bench's check that the amplitude changes by less than 2 % between the last two 6 ns windows. Three slow effects overlapped after the start-up kick:

- the regulator's output dipped by 25 to 50 mV and recovered over about 15 ns as the VCO current stepped up and overshot;
- the amplitude limiter overshot, because the followers' hold node fell at only 27 mV/ns, and then rang with the main gates' 27 ns bias RC;
- at ff the trim landed among codes where the main pair cannot yet hold the tank alone (the class-C start-up problem) while the auxiliary pair, which could not hold it either, gave way. There the amplitude relaxed between about 0.35 and 1.2 V with a period of 10 to 15 ns, and codes 26 to 30 were still moving at 32 ns.

## Fix

The trim runs are 32 ns long and measured from 19 ns. The kick is 2 mA for 50 ps, which starts the tank near its running amplitude, as in use where the trim steps down a running oscillator. The limiter and gate bias were made faster (vco-amplitude-control.md). The auxiliary pair now holds the tank alone at every code, limited by a PTAT current and throttled only as far as the tail rises (vco-aux-throttle.md), so no code relaxes.

A frequency run that does not settle is repeated at the trim runs' 32 ns. When the top code's amplitude is still moving at 32 ns, that run is repeated once at 64 ns before the trim search judges it. The frequency runs and their tests are in vco-bench-runtime.md.

## Run

benches/vco.py trim decks at tt, ss and ff, codes 13 to 31, envelope in 1 ns windows over the whole run. The relaxation at ff came from the vco bench deck with the earlier blocks and a 10 mV start (build/vco2/b14_orig_ff, codes at vbm 0.45 and 0.5 V), and the regulator's dip from the deck's own supply record (build/vco2/real_k_ss, band 0, 0.9 V, code 25).
