# VCO bench: amplitude still moving at the end of a run

## Cause

With the new core, runs near the trimmed code failed the bench's check that the amplitude changes by less than 2 % between the last two 6 ns windows. Three slow effects overlapped after the start-up kick:

- the regulator's output dipped by 50 mV and rang for about 15 ns as the VCO current stepped from 1.5 to 3.5 mA;
- the amplitude limiter overshot, because the followers' hold node fell at only 27 mV/ns, and then rang with the main gates' 27 ns bias RC;
- near the trimmed code the tank grew slowly from a 0.5 mA kick, since the auxiliary pair alone no longer sustains oscillation.

## Fix

The trim runs are 32 ns long and measured from 19 ns. The kick is 2 mA for 50 ps, which starts the tank near its running amplitude, as in use where the trim steps down a running oscillator. The limiter and gate bias were made faster (vco-amplitude-control.md).

The frequency runs are shorter (22 ns) and are judged on frequency rather than amplitude, as described in vco-bench-runtime.md. A frequency run that does not settle is repeated at the trim runs' 32 ns. When the top code's amplitude is still moving at 32 ns, that run is repeated once at 64 ns before the trim search judges it.

## Run

benches/vco.py trim decks at tt, ss and ff, codes 13 to 31, envelope in 1 ns windows over the whole run.
