# Loop-filter precharge

While pre is high, a unity-gain amplifier inside lf holds vcp at vmid and C1 charges through R1. The amplifier is a five-transistor stage with an NMOS pair (vmid on the diode side, vcp on the output side) and long PMOS loads. Its output (pbuf) reaches vcp through a transmission gate, so its feedback is taken from vcp itself and vtune follows through R3 with no current. Bias comes from a 35 kΩ rppd in series with a PMOS switch into an NMOS diode, about 20 µA, and the tail carries three diode units. With pre low the switch is off, the diode and tail are pulled to vss, the transmission gate is open and a weak switch parks pbuf at vmid, so the open transmission gate sees only the difference between vcp and vmid in lock and the amplifier draws no current. vmid then sees one gate and a 1 pF cap_cmim, and vtune has no switch on it.

## Cause

The first lf tied vcp and vtune to vmid through two transmission gates. With C1 at 0 V after power-up, raising pre pulled the bias ladder's vmid tap down to C1's voltage, because the ladder has about 20 kΩ of source resistance. The ladder also carried the bias block's start-up sense (l10), so at ff and -40 C the start-up fired again, and VDDL and vref rose with it. C1 then settled through the ladder and the gates with a time constant near 0.85 µs.

## Fix

The precharge has its own buffer of vmid inside lf, described above, and the bias block's start-up sense moved off the ladder (doc/notes/bias-startup.md). The buffer's systematic offset follows the difference between the diode node and vcp. The first buffer, with 8 µm / 0.5 µm loads and a 2 µm / 0.5 µm pair, left vcp 7.4 mV above vmid at ff. With 16 µm / 2 µm loads and 20 µA of bias it sat 4.3 mV below vmid at ss, and 7.5 mV below after 2 µs. Loads of 24 µm / 2 µm with an 8 µm / 1 µm pair place the diode node near 0.6 V across the corners. The switch-on of the tail dipped vmid by 19 mV for a few nanoseconds, which the 1 pF on vmid absorbs.

## Results

benches/lf_precharge.sp: bias, both regulators (5 mA on VDDL, 4.5 mA on VDDO) and lf with 0.2 pF of varactor load on vtune, en at 0.1 µs, C1 at 0 V, pre high from 4.1 µs for 4.5 µs. Errors are taken against vmid at the same instant. Deviations of VDDL and vref are the largest over the pre window.

| figure | first version, ff -40 C | tt | ss 125 C | ff -40 C |
|---|---|---|---|---|
| vtune - vmid after 2 µs (mV) | -1.8 | -0.6 | -4.1 | +2.8 |
| vtune - vmid after 4.5 µs (mV) | -0.2 | +0.4 | -1.5 | +3.0 |
| vmid dip (mV) | 526 | 8.0 | 7.2 | 9.4 |
| VDDL deviation (mV) | 118 | 0.23 | 0.18 | 0.31 |
| vref deviation (mV) | 57 | 0.11 | 0.09 | 0.15 |
| start-up refire | yes | no | no | no |

The first version, run in the same bench, gave vtune errors of -4.9 mV (tt) and -8.2 mV (ss) after 2 µs and vmid dips of 526 mV (tt) and 345 mV (ss), with VDDL 14.8 mV high at tt.

With pre low at ss and 125 C, lf passes 286 pA at vcp held at 0.4 V and 137 pA at 0.8 V, and nothing at vtune, against 142 pA and 70 pA (vcp and vtune) at 0.4 V for the first version (scratch operating-point deck, vmid at 0.6 V). At 100 µA of pump current that is 0.01 ps of static phase offset.
