# Bias output noise

This is an open item, found after the other changes.

The bandgap core's noise, raised by the PTAT gain (XR2 over XR1, about 10), reaches every output. With the final sizes (.noise, tt) vref carries 230 nV/rtHz at 100 kHz and 130 nV/rtHz at 1 MHz, vbv and vba about 280 and 140 nV/rtHz, and VDDL at 5 mA 490 and 260 nV/rtHz. The largest contributors to vbv are the core mirrors XMP1 and XMP2, the second vbv filter resistor, XR1 and the ladder mirror.

If the varactor voltage is vbv less vtune, vbv noise reaches the VCO with the full tuning gain, ten times the loop filter resistor's noise. A rough estimate with 180 MHz/V and a 2.5 MHz loop gives about 0.6 ps rms at the 3 GHz output, against 0.2 ps allowed for the regulators and bias. VDDL noise through 40 MHz/V of pushing adds about 0.2 ps.

No fix is in place. A filter corner near 20 kHz on vbv (and vba) would remove most of it, but would need about 30 us to settle, so it needs a bypass during start-up: fast could close it as it does for vbm, if the logic also holds fast high through the LDO and START states. A quieter core (larger mirrors and pair, more current) would help every output.

Run: scratch .noise decks at tt (bias with both regulators at 5 mA).

## After the move to 1.0 V

vba and vbv now come from vtop, which amplifies vhi by 1.25 and adds the error amplifier's own noise. vbv carries 470 nV/rtHz at 100 kHz and 300 nV/rtHz at 1 MHz (tt), against 280 and 265 nV/rtHz on vmid in the same run. The jitter estimate above grows by about the same factor, so the slow filter with a start-up bypass is now more pressing.

Run: scratch .noise deck at tt (bias alone, sparse solver).
