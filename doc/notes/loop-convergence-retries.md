# Loop decks: operating point missed with the PFD and pump as transistors

## Cause

With the PFD and the pump both as transistors, together with the bandgap, the settling deck's operating point failed ("Transient op failed, timestep too small"), while each of them alone with the other behavioural converged. The TSPC flip-flops leave dynamic nodes that only junction leakage defines at DC.

## Fix

sim/ngspice.py reruns a deck whose operating point failed, up to three times, each time with a slightly larger shunt conductance on every node (rshunt of 10 GΩ, then 1 GΩ, then 1 GΩ with gmin 1e-11). At 1 GΩ a node at 0.6 V leaks 0.6 nA, which the pump cancels in 24 fs of extra up time a cycle. The folder of each run records how many retries it took. Errors other than a missed operating point are never retried.

## Run

Settling decks of benches/corner.py at tt, and op-only variants of the same deck with reltol, rshunt and gmin changed one at a time.
