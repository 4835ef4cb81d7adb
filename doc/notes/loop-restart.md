# Whole-PLL runs: no restart from the probe's state

The held and step runs of the loop bench start the whole PLL again from its operating point, as the probe does, and repeat the probe's 24 ns of start-up before the loop closes. Going on from the probe's last state instead would save those 24 ns of about 80 ns in each run. Two ways of doing so were tried at tt, band 6, trim 18, schematic, on the cells of build/loop/before_tt (runs in build/loop/restart_tt and build/loop/profile/r1), and neither gives the probe's state back.

## Cause

ngspice's `wrnodev` writes every circuit node at the end of the probe as `.ic` lines (792 nodes), but not the coil's currents and not the nodes inside the kit's models.

- `.ic` on every node, without `uic`. The operating point at the restart treats the coil's halves as shorts between two held nodes, so each half takes the current of two 1e10 S clamps pulling apart. A plain LC test deck gave 5.3e9 A in the coil at the first time point. Leaving the coil's inner nodes free does not help: the current then comes out as the voltage across the half over its 1.9 ohm series resistance, which is the tank's swing and not its current.
- `.ic` on every node with `uic`, and the coil's currents set with `alter @l...[ic]` from the probe's last point. In an LC deck with a cross-coupled pair this restarted within 0.2 ps of the continuous run. In the whole PLL it did not. The PSP model's inner gate, source and noise nodes (`#GP`, `#SI`, `#NOI`) and the rppd model's inner nodes are not circuit nodes, so `uic` starts them at 0 V. Within 0.3 ns the bias block fell into its zero-current state (xpll.xbias.dia from 0.708 V to 0.012 V, xpll.xbias.pg from 0.715 V to 0.051 V), the feedback divider lost its count, and the feedback ran at a 3.1 ns period for 15 ns before the bias came back.

`snsave` and `snload` keep every state, but a loaded snapshot keeps its own sources, and the reference of the held and step runs must follow the probe's feedback edges. They were not pursued.

## Fix

The held and step runs keep their start from the operating point, with the reference following the probe's feedback edges from the first cycle. The up/down fault no longer pays for them (doc/notes/loop-bench-runtime.md), and the power bench's held run ends 6.2 feedback periods after the close.
