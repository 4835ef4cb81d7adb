# Band search decision in pll_ctrl

The band search first kept a band bit when the count over the 128-cycle window was above 128. With a target at the centre of band 8, the search ended one band too fast (band 7), vtune settled near 0.35 V, and lock came only after CLOSE stepped the band at 2 us.

## Cause

Keeping the bit on a count above 128 finds the highest band code that is still at least one count fast. That band is always on the fast side of the target by one count (0.78 %) or more, so at the typical band step of 1.1 % it usually needs vtune below the 0.4 V window.

## Fix

The search now finds the lowest band code whose count is not fast (at most 128). Each of the four steps tries the highest code with the current bit clear and sets the bit when the count is fast, the same successive approximation that TRIM uses for the lowest code with amp_ok high. The decision point lies about half a count above the target, so the chosen band is usually the nearer one, and the band step in CLOSE covers the rest.

## Results

Behavioural Icarus bench run by hand (not committed): VCO of 1.1 % band steps and 4 %/V around band 8 at 6.0 GHz, reference 250 MHz, clk = reference / 2, amp_ok from trim code 12.

| decision | band after search | band at lock | lock from reset |
|---|---|---|---|
| keep bit on count > 128 | 7 | 8 (after the CLOSE step) | 13.1 us |
| lowest band with count ≤ 128 | 8 | 8 | 10.1 us |
