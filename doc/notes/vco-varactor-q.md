# VCO: low Q of the MOS varactor

## Cause

The kit's sg13_lv_nmos with rfmode=1 adds gate, bulk and junction resistances. At l = 0.5 um the varactor branch behind its 0.6 pF coupling capacitor had Q of 2 to 5 at 6 GHz, and with a 5 kohm gate bias resistor it cost about 10 % of the tank Q.

## Fix

A length of 0.25 um with 1 um fingers and a 20 kohm gate resistor. The branch Q is 6 to 7 over 0.3 to 0.9 V, at the cost of a smaller capacitance ratio, which the wider device (30 um a side) makes up.

The varactor was later split into 20 um and 10 um a side for the pushing (vco-pushing.md). Each part keeps the same RC from its coupling capacitor and gate resistor (30 kohm and 60 kohm), so the branch Q is unchanged.

## Run

Small-signal analysis of the coupling capacitor, gate resistor and varactor at 6 GHz, tt, vtune 0.3 to 0.9 V, l from 0.18 to 0.5 um and 6 to 96 fingers.
