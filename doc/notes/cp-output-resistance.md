# Pump current matching against output resistance

A plain steering pump with mirrored NMOS and PMOS sources could not meet 3 % matching over 0.3 to 0.9 V. The kit's lv NMOS at 25 uA changes its drain current by 16 to 19 % between 0.3 and 0.9 V of drain voltage, at L = 1 um and L = 2 um alike, and no cascode fits under 0.3 V of output.

The fix is a replica branch of one up unit and one down unit, always on, whose midpoint an amplifier holds at vcp by moving the gate of every up source. The up sources then match the down sources at whatever voltage vcp takes. The absolute pump current still moves with vcp, by about -8 % at 0.3 V and +1 % at 0.9 V against 0.6 V at tt.

The scratch mirror sweeps (25 uA mirrors swept over drain voltage at tt) showed the output resistance. The first replica version then measured 0.3 to 0.4 % at tt.
