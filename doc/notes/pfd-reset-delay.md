# PFD reset delay

The reset path of pfd is the NAND of the two flip-flop outputs (uc, dc), a delay stage of two minimum-length inverters (rd1, rd2), the rst driver and the rstb inverter. The delay stage is a design value, stated at the NAND output falling to rd2 falling (0.6 V) with the pump as load. It sets the up and dn pulse width at zero phase error, which must leave both steering pairs of the pump fully switched before the reset even at ff.

| corner | reset delay stage (ps) | up pulse at zero error (ps) |
|---|---|---|
| tt | 75 | 275 |
| ss, 125 C | 104 | 383 |
| ff, -40 C | 54 | 209 |

## Cause

The previous pfd had no delay stage and relied on the reset loop through the flip-flops alone, 154 ps at ff, to keep the pump out of its dead zone (pfd-reset-width.md). That value was a by-product of the gate sizes rather than a design value, and the shortest pulses at ff came closest to the time the steering pairs need to switch.

## Fix

Two inverters between the NAND and the rst driver, the first 0.5 µm / 1 µm and the second 1 µm / 2 µm, both at minimum length. A first version with the first inverter at L = 0.25 µm gave 115 ps at tt and 317 ps pulses, longer than needed, which raised the charge at zero error to 1.46 fC at tt.

The longer pulses and the pump's boost switches, which now load up, upb, dn and dnb, moved the charge at zero error to 1.01 fC at tt, 1.75 fC at ss and 0.25 fC at ff with the 0.7 µm pass gates of pfd-static-offset.md, about 15 ps of offset at ss. A scratch copy of the bench with the errors -5, 0 and 5 ps only gave the charges below, and the pass gates are now 1.0 µm.

| pass gates | tt (fC) | ss (fC) | ff (fC) |
|---|---|---|---|
| 0.5 µm | 2.39 | | |
| 0.7 µm | 1.01 | 1.75 | 0.25 |
| 0.9 µm | 0.20 | 0.77 | -0.37 |
| 1.1 µm | | 0.15 | -0.77 |

## Results

benches/pfd_deadzone.sp: pfd and cp (code 3, 25 µA reference from a PMOS mirror of the bias block's kind) into vcp held at 0.6 V by 200 pF, reference and feedback through 200 Ω with 60 ps edges at 250 MHz, phase error swept over -100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50 and 100 ps. The charge is the mean over three cycles. The dead zone is the span of error between sweep points where the charge moves by less than a tenth of the large-error gain. The no-delay column is the previous pfd (0.7 µm pass gates) with the present cp, run from a copy of the bench that times rst instead of rd2.

| figure | ff, no delay stage | tt | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| gain within ±5 ps (fC/ps) | 0.219 | 0.128 | 0.119 | 0.138 |
| gain from 50 to 100 ps, mean of both signs (fC/ps) | 0.124 | 0.109 | 0.107 | 0.111 |
| gain within ±5 ps against the large-error gain | 1.77 | 1.17 | 1.11 | 1.25 |
| dead zone (ps) | 0 | 0 | 0 | 0 |
| charge at zero error (fC) | -2.09 | 0.04 | 0.61 | -0.50 |
| up pulse at zero error (ps) | 157 | 275 | 383 | 209 |

The charge rises monotonically through zero at every corner, so there is no dead zone with or without the delay stage. Without it, the charge per picosecond near zero at ff is 1.8 times the large-error value, which points to steering pairs that have not finished switching when the reset arrives. With the delay stage the ratio is 1.1 to 1.3.

The charge at zero error is at most 5 ps of static phase offset at the measured gain (ss). The same bench at sf and fs gives 0.00 and 0.06 fC at zero error, no dead zone, and a gain near zero 1.18 and 1.17 times the large-error gain, with 292 ps and 261 ps pulses. The lock search of benches/spur.py, which drives the inputs through refbuf and lvlsh, measures the offset in lock and was not rerun with the delay stage.
