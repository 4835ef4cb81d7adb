# vtmon input capacitance near a threshold

An AC analysis with vtune held a few millivolts from a threshold gave 19 to 33 fF, against 7.6 fF in the middle of the window. Inside the hysteresis band the latch sits near its fold, where the gain from vtune to the load node grows without bound, so the input device's gate-drain capacitance is multiplied. The value depends only on how close the operating point lies to the fold, so it cannot be bounded by sampling.

The charge involved is small. A flip moves the load node by about 0.5 V through roughly 0.3 fF of gate-drain overlap, which is 0.15 fC, or 0.4 mV on the 0.4 pF vtune node, and it happens only when vtune leaves the window.

Fix: the bench reports the input capacitance at nine levels that lie at least 50 mV from either threshold (0.3 to 0.9 V). A cascode on the input pair would remove the peak, but the PMOS pair at 0.4 V leaves no room for one.

Run: scratch AC sweep at 15 levels, tt at -40 C (33 fF at 0.405 V, 22 fF at 0.805 V).
