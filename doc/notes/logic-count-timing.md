# Count path timing in pll_ctrl

The first routed pll_ctrl met timing with 0.92 ns of setup slack at the slow corner (1.08 V, 125 C, clk at 127.5 MHz with a 5 % derate). The worst path ran from the second Gray synchroniser stage through the Gray-to-binary conversion, the window subtraction, the count comparisons and the band update into trim_q.

## Cause

The Gray-to-binary conversion is an XOR chain of eight bits, and it sat in series with the 8-bit subtraction and the state machine's next-state logic in one clk cycle.

## Fix

The binary count is registered after the conversion (fb_now). Both ends of every window pass the same extra stage, so the count over a window is unchanged.

## Results

Stock ORFS runs of flow/config.mk on ihp-sg13g2, corners slow and fast, extracted parasitics (the first row by make directly, the others through flow/run.py). The first two rows ran with a hold margin of 0.05 ns in the flow, the others with 0.1 ns and the registered output enable. The third row had the heartbeat watchdog, and the last is the current RTL with the level watch of doc/notes/logic-reference-watchdog.md (build/watchdog/flow). Its worst setup path is still the count path, from fb_now into the trim output register.

| version | synthesised cells | setup slack, slow | hold slack, fast |
|---|---|---|---|
| conversion in the count path | 963 | 0.92 ns | 0.060 ns |
| registered binary count | 858 | 1.99 ns | 0.051 ns |
| registered binary count, heartbeat watchdog | 928 | 2.33 ns | 0.096 ns |
| registered binary count, level watch | 877 | 2.06 ns | 0.092 ns |

The last run routed with 0 violations, and its slacks at the other corners were 5.08 ns (setup, fast) and 0.296 ns (hold, slow).
