.subckt coil p n ct

* Behavioural model of the spiral, not a drawn block, so it uses plain R, L, K and C elements.
* Values are typical of a 200 um octagonal two-turn spiral on TopMetal2 above the substrate.

* two coupled halves, 1.0 nH differential
Lp p tp 0.345n ; (1 + k) x 0.69 nH gives 1.0 nH differential
Ln tn n 0.345n
Kpn Lp Ln 0.45 ; coupling of the two halves
Rp tp ct 1.885 tc1=3e-3 ; Q = 10 at 6 GHz, thick aluminium tempco
Rn ct tn 1.885 tc1=3e-3

* interwinding capacitance
Cpn p n 5f

* oxide and substrate at each end, returned to ground since the cell has no substrate pin
Coxp p sp 30f
Rsp sp 0 600
Csp sp 0 10f
Coxn n sn 30f
Rsn sn 0 600
Csn sn 0 10f
.ends
