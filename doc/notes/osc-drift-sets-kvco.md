# Temperature drift sets the oscillator gain

## Seen
With band, tail code and vtune held, the VCO bench measured 37 to 55 MHz of drift between -40 C and 125 C (the hot end is lower) at every corner. At Kvco near 120 MHz/V, the band-choice rule 0.45 V x Kvco_min >= 1.3 x (step/2 + 12.5 MHz) + drift failed by tens of MHz. A later version with a 64 um pair also showed the frequency falling by 30 to 34 MHz from code 1 to code 7 at ff_1v89_m40C, which no spare could absorb.

## Cause
On an early version with Kvco near 170 MHz/V, the same run with vtune at 0 V, where every varactor sat in inversion, drifted 13 MHz against 22 MHz at the preset. The rest comes from the varactor threshold (about -0.7 mV/K), which acts like a vtune shift, so that part grows with Kvco and does not scale away. At large swing the pair also spends more of each cycle in triode, and its channel capacitance pulls the frequency down.

## Fix
Kvco at lock is about 275 MHz/V at typical, 2.3 times the first plan, and the pair is 56 um. The spare left by the rule, after drift and the full tail shift, is 37 MHz at tt_1v80_27C, 18 MHz at ss_1v71_125C and 6 MHz at ff_1v89_m40C. The loop filter must be rescaled to the higher gain.
