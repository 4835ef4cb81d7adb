# VCO: pushing hidden by the amplitude

## Cause

The first design measured 49 MHz/V, but that figure was the difference of two large terms. With only the tank's supply (centre tap) moved by ±25 mV and everything else held, the frequency rose by 308 MHz/V. The drain junctions and overlap capacitance of the main and auxiliary pairs shrink as the drains' DC level rises. The tail reference, taken from vddl through 55 kohm, raised the current and the amplitude with vddl, and the larger swing pulled the frequency back down.

Once the tail current came from a PTAT reference and the amplitude limiter held the swing, the cancellation was gone and the pushing rose to 134 MHz/V (tt, band 8, vtune 0.6 V). Splitting the supply showed 196 MHz/V from the tank's DC level and -50 MHz/V from the reference and limiter. The buffers on vddl added -12 MHz/V.

## Fix

The varactors are split. Two thirds of their width take the gate bias from vddl through 30 kohm, one third from vbv through 60 kohm. A higher vddl then raises the varactor gate voltage and its capacitance, which cancels the junctions. The RC pole of each branch stays at about 13 MHz, as before.

Biasing the gates from a resistive mix of vddl and vbv was tried first. The mix draws current through the bias block's 150 kohm vbv filter, which pulled vbv towards vddl and made the share of vddl about 0.9 instead of the intended 0.5.

| varactor gate bias | pushing, vtune 0.4 / 0.6 / 0.8 V (MHz/V) |
|---|---|
| all from vbv | +128 at 0.6 V |
| all from vddl | -36 / -96 / -36 |
| 18 um of 30 um from vddl | +48 / 0 / +25 |

With 20 um of 30 um from vddl, benches/vco.py reads -22.6 MHz/V at tt (band 8, vtune 0.6 V, trim code 16). Because vbv carries the remaining third, it must not follow vddl, or the pushing goes back to about -95 MHz/V.

## Run

Scratch decks at tt, band 8, vbm 0.45 to 0.50 V, with ideal supplies stepped by ±25 mV or ±50 mV, first for the whole VCO, then for the centre tap and for the rest of the cell separately.
