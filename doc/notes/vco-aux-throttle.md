# VCO: auxiliary current rose with amplitude

## Cause

With its source resistor returned to ground, as in the reference design, the auxiliary pair's cycle-average current rose 20 to 60 % as the amplitude built. At a 1.0 V supply its drain never leaves saturation, and the gate swing rectifies in the pair. The source resistor only slowed the rise.

## Fix

The source resistor (300 ohm) returns to the main pair's tail, whose total current is held by the mirror. Once the main pair conducts at the peaks, the tail rises and the auxiliary share falls. The throttle therefore depends on the tail being at its current limit.

## Run

Scratch transient sweeps (tail to ground, to the tail node, shared node) at tt, ss and ff, comparing the first 0.5 ns with the settled cycle average; model/plot_conduction.py for the final circuit.
