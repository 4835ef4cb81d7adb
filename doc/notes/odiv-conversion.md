# odiv: conversion of the divider outputs to full swing (open)

This note records the first cut of odiv. The present conversion, its later failures and its results are in the note on the current-mode odiv.

The divide-by-2 outputs swing about 0.3 V differential (0.15 V a side) at 3 GHz. AC-coupled self-biased inverters do not bring this to full swing. An inverter biased at its threshold draws so little current at 1.0 V that its gain is about 1 at 3 GHz (1u/2u at 0.5 V has gm of 0.07 mS n and 0.11 mS p), so a chain of them only passes the signal on. The cross-coupled merge after the first pair of inverters then latched one way and never flipped. A resistor-loaded gain stage between the divider and the inverters added little gain at 3 GHz and loaded the divider enough to stop it at ss.

This is not fixed. As committed, odiv divides at tt and ss but its full-swing stages toggle only partly (0.37 to 0.78 V at tt), so the second stage, the window logic and the output do not run. The next step is a conversion that works with large signals only, for example a current-mode gain stage with about 0.35 V a side into the inverters, or a differential-to-CMOS stage with PMOS loads.

Runs: s1_bench.sp at tt and ss with the gain stage and converter widths swept.
