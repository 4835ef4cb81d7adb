# Pump hand-back after one-sided pulses

The steering pump sends each side's current into a dummy branch while that side is off, and a unity-gain amplifier holds the dummy node at vcp. The amplifier has an NMOS pair and a PMOS pair in parallel, each with a mirror load into dummy, for 0.3 to 0.9 V of vcp. Each tail has a quiescent part of 12 µA and a boost of about 100 µA, four pump units, that is switched on only while exactly one of up and dn is high (series switches on up and dnb, or on upb and dn). In lock both sides are on together, so the boost is off except for the few picoseconds between the two edges. The boost sources take their gates from ibcp and vbp through 100 kΩ with 1 pF at the gate.

## Cause

While only one side steers into vcp, the other side's 25 to 200 µA flows in the dummy branch alone. The amplifier's 4 µA tails could not hold the node against it, and the dummy node railed during acquisition. At the next balanced cycle, pdrain and ndrain moved from the railed dummy level to vcp and the sources ran off their settled currents, so that cycle dumped charge into vcp, and the dummy node took several cycles to return.

## Fix

The tail boost described above, with the pairs and mirror loads widened to carry it (NMOS pair 6 µm / 0.25 µm, PMOS pair 12 µm / 0.25 µm, 15 fF and 30 fF of gate on vcp), and quiescent tails of 12 µA instead of 4 µA, which bring the dummy node back after the boost ends.

Two steps on the way fell short. With 4 µA quiescent tails the boost gave -3.4 fC at tt and -4.8 fC at ss, with the dummy node still 43 mV and 64 mV off vcp at the hand-back edge. With 12 µA tails but the boost sources' gates tied straight to ibcp and vbp, the dump was -2.3 fC at tt, and benches/pfd_deadzone.sp showed a gain of 0.141 fC/ps for up errors against 0.088 fC/ps for dn errors at tt, against 0.102 and 0.097 fC/ps with the first pump (pfd with 0.7 µm pass gates in both runs). The boost sources' gate charge (32 µm and 50 µm at L = 1 µm) switched with the boost and kicked ibcp and vbp, which set the down sources and, through the replica loop, the up sources. The gates now see ibcp and vbp through 100 kΩ with 1 pF of their own, and the two gains are 0.113 and 0.106 fC/ps.

## Results

benches/cp_dump.sp: pfd and cp (code 3, 25 µA reference from a PMOS mirror) into vcp held at 0.6 V by 200 pF, 250 MHz, reference with 50 % duty and feedback with one-third duty (as div3 makes it), both through 200 Ω with 60 ps edges. The feedback is 1.5 ns late (up alone) or 0.9 ns early (dn alone) for five cycles and then on time. dump_fc is the charge of the first on-time cycle less that of a steady cycle eight cycles later, and the excursion is the largest distance of the dummy node from vcp during the acquisition. The first row is the up-alone case, the larger of the two.

| figure | first version, tt | first version, ss | first version, ff | tt | ss, 125 C | ff, -40 C |
|---|---|---|---|---|---|---|
| dump_fc (fC) | -21.8 | -22.4 | -21.4 | -0.70 | -0.87 | -0.68 |
| dump_fc, dn alone (fC) | +12.5 | +8.5 | +13.7 | -0.17 | -0.05 | -0.14 |
| dummy excursion (mV) | 544 | 525 | 551 | 120 | 146 | 105 |
| dummy against vcp at the hand-back edge (mV) | -421 | -412 | -403 | -9 | -25 | -3 |
| pump power in lock (µW) | 188 | 174 | 205 | 208 | 189 | 231 |
| pfd power in lock (µW) | 104 | 91 | 118 | 133 | 117 | 153 |

The pump's power excludes its 25 µA reference, which the bias block supplies. pfd and pump together stay under the 0.5 mW allocation (341 µW at tt, 384 µW at ff). The pfd draws more than with the first pump because up, upb, dn and dnb now also drive the boost switches. The first-version columns are the same bench with the first cp and the pfd with its delay stage but 0.7 µm pass gates (pfd-reset-delay.md).

benches/cp_match.sp, up/down mismatch over vcp 0.3 to 0.9 V with both sides on: 0.40 % at tt, 0.97 % at ss and 1.48 % at ff, the same as with the first pump to 0.01 %.

A TSPC flip-flop of the pfd drops its output when its own input falls, so a one-sided pulse never outlasts the input's high time (2 ns for the reference, 1.33 ns for the feedback). An error that ends within about 0.3 ns of that falling edge leaves the reset unfinished and gives a pulse of the wrong side until the other input falls, which is why the bench uses 1.5 ns and 0.9 ns rather than 2 ns.
