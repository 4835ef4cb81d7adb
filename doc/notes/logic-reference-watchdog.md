# Reference watchdog in pll_ctrl

pll_ctrl runs on clk, the reference divided by 2, so a stopped reference also stops its state machine. The watchdog therefore runs in the fb_cnt domain, which keeps running from the free VCO. Each clk level lasts one reference period, while an fb_cnt period is two feedback periods. A clk level that spans two rising edges of fb_cnt means the reference has stopped. Two flops clocked by fb_cnt load a 1 and are reset asynchronously by clk, one while clk is low (held_high) and one while it is high (held_low). Either of them set at an fb_cnt edge sets ref_lost. ref_lost turns cp_en off and clears locked at once, and it raises lol through locked_q, with no clk edge needed. ref_lost stays set until the clk domain has seen it through its two-flop synchroniser, so the state machine raises the sticky lol and restarts its windows when the reference returns. In LOCKED, a lost reference, a vtune flag or amp_ok falling restarts the count window, so the two clean windows of a relock are counted from the end of the fault.

In lock, the edges of clk and fb_cnt both fall on reference edges, and a clk edge that meets an fb_cnt edge can leave held_high or held_low metastable. Neither is read before the next fb_cnt edge, so each has a full fb_cnt period to settle. A false alarm needs a feedback clock above about twice the reference (a VCO near 12 GHz), far outside the VCO's range, and a reference below half the feedback frequency counts as lost. The static timing treats the two clocks as asynchronous, so the path from clk to the two reset pins is not timed, and clock tree synthesis skips the two reset nets, which have one sink each.

## Cause

The first watchdog counted 100 fb_cnt cycles without a change of a heartbeat from the clk domain. With the reference stopped, the PFD holds DN from the next feedback edge, so the pump ran for the 0.82 µs of the count. In the real-number model vtune fell from 0.530 V to 0.047 V before the pump turned off, which left the VCO 1.49 % low while the output ran on through lol.

With the level watch alone, the relock took 3.21 µs in 13 of 16 return phases. The reference returns with an arbitrary phase, and the PFD pulls that phase in with a vtune swing that raises vt_lo for about 0.35 µs. That flag spoiled the first count window, so lock waited for the second and third.

## Fix

The heartbeat and its counter were replaced by the level watch above. After the last reference edge, DN rises one reference period later, and ref_lost rises at most two fb_cnt periods after the edge. The pump therefore holds DN for at most three reference periods (12 ns at 250 MHz). That charge spreads over C1 + C2 + C3 (26.5 pF in the model), which gives 34 mV at pump code 2, the table's code for every band, and 45 mV at code 3. The model's pump stops at the rail, so the measured droop is a little lower. A manual pump code of 4 or more can exceed 50 mV at the worst alignment (57 mV at code 4).

The restart of the count window on a fault in LOCKED removes the spoiled window from the relock.

## Results

Real-number model with the default parameter file (tests/cases/model_params_tt.json, whose pump table then held code 3 for bands 9 to 15 and now holds code 2 for every band), reference 250 MHz, lock in band 6. The pump's unit current there is the settled 25 µA, which is the one that acts while DN is held. Droop is vtune 1.5 µs after the stop less vtune at the stop, and relock is the time from the reference's return to locked. The first three rows are the logic bench's cases (`python3 tests/logic/logic_bench.py`), with the earlier RTL in build/watchdog/bench_old_cases and the current RTL in build/watchdog/bench_final. The sweep rows come from a script run by hand (not committed) that returns the reference at eight phases 0.5 ns apart, after stops at both clk levels (build/watchdog/sweep_old and build/watchdog/sweep_new2).

| case | pump code | heartbeat watchdog: pump off, droop, relock | level watch: pump off, droop, relock |
|---|---|---|---|
| reference_lost | 2 | 820 ns, -482 mV, 3.22 µs | 15.6 ns, -33.8 mV, 2.47 µs |
| reference_lost_late (other clk level) | 2 | 816 ns, -482 mV, 3.22 µs | 11.5 ns, -22.5 mV, 2.35 µs |
| reference_lost_high_pump | 3 (manual, one above the table's code) | 833 ns, -486 mV, 3.24 µs | 12.1 ns, -40.2 mV, 2.32 µs |
| sweep, 16 runs | 2 | 816 to 820 ns, -482 mV, 3.22 to 3.23 µs | 11.5 to 15.6 ns, -22.5 to -33.8 mV, 2.15 to 2.49 µs |

The pump-off times are taken from the stop command, which can fall up to one reference period after the last reference edge. The sweep with the level watch but without the window restart gave relocks of 3.21 µs in 13 runs and 2.15 µs in 3 (build/watchdog/sweep_new). With the pump off, vtune moved by less than 0.01 mV over the next 3 µs in every run.

The bench's reference_lost cases require the pump off, locked low and lol high within 20 ns of the stop, a droop under 50 mV, a relock within 3 µs with the band and trim codes kept and no new calibration, and lol held until lol_clear. Every lock in the bench also requires the pump to stay on from the loop's closing to lock, which a false alarm would break.
