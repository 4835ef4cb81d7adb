# Transistor loop: no operating point with the divider clocked at its trip point

## Cause

The whole-PLL deck at tt failed its operating point after gmin and source stepping, and again with every shunt-conductance retry. Bisecting the hierarchy by instance group showed that the failure came in with the feedback divider. vcobuf is self-biased, so at DC its output sits at its own trip point, and a TSPC toggle whose clock rests half on is a ring of three inversions with no stable state for Newton to find.

## Fix

The transistor run holds both buffered clocks (xpll.vcoclk and xpll.outclk) low with .ic through the operating point, so every toggle stage rests in a static state, and releases them at time zero. The tank gets a 40 mV imbalance in the same line, which starts the VCO. With that the operating point converged at the first attempt.

## Run

Hand runs of the probe deck of benches/corner.py at tt, first with all instances of blocks/pll.sp, then with the groups bias and LDOs, plus VCO and monitors, plus vcobuf and fbdiv, plus the reference path, plus the output path.
