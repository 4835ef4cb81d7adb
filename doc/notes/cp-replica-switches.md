# Replica switch sizing

With the replica's steering switches as wide as the main ones, the replica carried a quarter of their current and dropped a quarter of their voltage, so the up and down sources saw different drain voltages from the main pump. The DC sweep at tt gave up to 2.5 % mismatch, with Iup high.

The replica switches are now one finger of the main steering switches (the main ones have four fingers), so both carry the same current per finger at the default code 3. The mismatch at tt dropped under 0.4 %. At other codes the replica no longer matches exactly, and the error grows with the switch drop.
