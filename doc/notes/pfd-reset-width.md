# Reset pulse width

The first reset path used a NAND and three inverters at L = 0.4 um. The up and down pulses at zero phase error were 460 ps wide, which doubles the time the pump's mismatch and switching charge act on vcp each cycle.

The delay inverters are now minimum length and the chain is a NAND and three inverters. The pulses are 295 ps wide at tt with the steering switches as load, and the up-down width difference follows the input skew linearly at ±20 ps, so there is no dead zone at that resolution.
