# Filter operating point in the spur bench

The first ripple run set the filter's nodes to the lock voltage with .ic. The filter has no DC path to anything but the pump's off switches, the operating point failed its gmin and source stepping, and ngspice fell back to a transient operating point without the .ic values. vtune started at 0.33 V instead of 0.60 V and the ripple was measured at the wrong bias.

The bench now ties vcp to a source at the lock voltage through 10 MΩ. The bleed fixes the operating point and carries well under a nanoampere once the loop is balanced. Its time constant with C1 is 250 µs, so it has no effect at 250 MHz.

Run: benches/spur.py at tt with a stand-in VCO table, ripple deck log showing "source stepping failed" and vcp = 0.331 V.
