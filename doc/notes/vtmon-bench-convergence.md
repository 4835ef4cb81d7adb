# vtmon bench operating point

With the bias block driving vlo and vhi, the operating point at ss, ff and tt at 125 C went through gmin and source stepping. ngspice printed "Pivot for step not found" for internal nodes of the bias ladder's rppd resistors, and at ff each repeated AC operating point fell back to a transient operating point. The project's ngspice runner treats that warning as a failed run.

Fix: the bench sets rshunt to 1e12 ohm, which is at most 1 pA a node, and takes all input admittance points from nine instances in one AC analysis instead of nine operating points. A nodeset on the bias mirror gate cured ss but not ff or 125 C.

Run: benches/vtmon.sp at ss, ff and tt at 125 C.
