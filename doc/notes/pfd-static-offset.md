# PFD and pump: static phase offset from the steering hand-back

## Cause

The loop locked with fb about 20 ps after ref (24 ps in the settling run at tt). With identical edges on both PFD inputs and vcp held at 0.6 V, the pump delivered -2.15 fC a cycle at zero skew (-2.61 fC at ss, -1.65 fC at ff), so the loop had to add about 20 ps of up time to cancel it.

The charge is lost at the reset edge, where each steering pair hands its current back from the output switch to the dummy switch. upb came through the pass gate and rose 4 ps before up fell, so the up/upb pair crossed at 0.63 V. With their common source (pdrain) at 0.73 V, both PMOS switches were nearly off at that point. The up source charged pdrain for a few tens of picoseconds, and that charge then drained into the dummy branch rather than vcp. The dn/dnb pair crossed at 0.70 V, where both NMOS switches (source at 0.46 V) still conduct, so the down side lost nothing. At the leading edge the same stored charge goes to the output switch that is turning on, so the leading crossing matters much less.

Eight PFD variants at tt showed it. The zero-skew charge followed the trailing crossing level and not the 0.6 V pulse widths of the gate signals.

| trailing crossing, up / dn pair (V) | charge at zero skew (fC) |
|---|---|
| 0.63 / 0.70 (first cut) | -2.15 |
| 0.60 / 0.60 | -2.38, -1.82 |
| 0.59 / 0.60 | -1.06 |
| 0.58 / 0.58 | +0.02, +0.07 |
| 0.57 / 0.56 | +1.21 |
| 0.55 / 0.54 | +2.49 |

The other suspects were small. DC mismatch at 0.6 V is 0.05 %. Holding pgate with 20 pF moved the charge by 0.2 fC, and holding the dummy node by 0.07 fC.

## Fix

Each output pair (up/upb, dn/dnb) now has a cross-coupled inverter pair as strong as its drivers, so both pairs cross together, at the latch's own switching threshold. The pass gates were 0.7 µm, which put the trailing crossing at 0.58 V at tt, midway between pdrain and ndrain, where both pairs lose the same charge. With the reset delay stage and the pump's boost switches on up, upb, dn and dnb they are now 1.0 µm (pfd-reset-delay.md). The latch threshold follows the NMOS/PMOS balance, as does the switches' balance point, so the skewed corners stay close (the crossing is 0.64 V at sf and 0.52 V at fs).

The two delay inverters in the reset path were removed, and the FF output inverter, pre-driver, NAND and rst driver were widened. The pulses became 207 ps at tt (296 ps at ss, 154 ps at ff), down from 295 ps (418 ps at ss). The figures below are from that version. A reset delay stage has since been added and the pass gates widened to 1.0 µm (pfd-reset-delay.md), with 275 ps pulses at tt, and benches/pfd_deadzone.sp gives 0.04 fC at zero error at tt, 0.61 fC at ss and -0.50 fC at ff with its own source edges.

| corner | charge at zero skew, first cut (fC) | now (fC) |
|---|---|---|
| tt | -2.15 | +0.07 |
| ss | -2.61 | +0.59 |
| ff | -1.65 | -0.26 |
| sf | | +0.26 |
| fs | | -0.14 |

At tt with vcp at 0.4 V and 0.8 V the charge is -0.10 and +0.77 fC. At ss it is +0.63 and +0.09 fC, and at ff -0.68 and +0.78 fC.

At the crossings of the corners the charge at zero skew is +0.77 fC for ss at -40 C and 1.14 V (280 ps pulses), and +0.79 fC for ff at 125 C and 1.14 V (204 ps pulses), about 7 ps of offset in each case.

## Runs

Scratch decks with refbuf on both PFD inputs, the PFD loaded by div2 on each input, the pump at code 3 into vcp held at 0.6 V, 2 ps steps and the charge taken over the last 4 of 8 cycles. The lock search of benches/spur.py (fb through lvlsh, 10 ps steps) then gave the offsets at the PFD inputs, fb minus ref at 0.6 V.

| corner | first cut (ps) | now (ps) |
|---|---|---|
| tt | +18.0 | -1.4 |
| ss | | -5.7 |
| ff | | +1.6 |
| sf | | -2.7 |
| fs | | -1.2 |

The tt search with 2 ps steps gave -2.2 ps, so the 10 ps step adds less than 1 ps of error.
