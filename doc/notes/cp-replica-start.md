# Replica loop start-up

A transient started with uic left the up-source gate at 0 V and the 2 pF Miller capacitor uncharged. The replica amplifier slews that capacitor at about 2 V/us from its 4 uA tails, so the pump was unbalanced for over 100 ns and drove vtune to 0.14 V in a 300 ns run.

Every bench therefore starts from the operating point, never with uic. In the PLL the pump is enabled only in CLOSE, microseconds after bias comes up, so the loop has settled by then.
