# Up-source headroom at the slow corner

At ss (1.14 V, 125 C) and vcp = 0.9 V the up path has 0.24 V. With 12 um per unit PMOS sources and 4 um steering switches the up source left saturation and the replica amplifier lost gain, so the replica sat 57 mV under vcp and the mismatch reached 12 % at 0.9 V and 3.6 % at 0.8 V.

The up sources were widened to 20 um per unit, the source switches to 6 um per unit and the steering switches to four fingers of 2 um. The NMOS sinks went to 8 um per unit for the same reason at 0.3 V. The same DC sweep then gave 0.97 % at ss.
