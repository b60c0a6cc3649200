# Tune run read the lock 1 mV low

## Seen
With the whole deck moved from Sparse 1.3 to KLU, the loop bench at tt_1v80_27C gave model_error_pct 40.3 % against 9.3 % before. The ten transistor cycles fell from 13.7 ps to 4.5 ps, while the model, started at 5.0 GHz, fell only to 10.0 ps. The open part of the closed run ran at 4.9991 GHz, 0.95 MHz slow, so C1 had started about 1 mV below the lock.

## Cause
The tune run started C1 and C2 at the preset. The start-up kick then held vtune 12 to 14 mV above the lock through the tune run's window, while the closed run started C2 below C1 by the kick and held vtune near C1. Compared second by second, the two runs differed by 290 to 370 MHz/V of vtune, not by the oscillator's 278 MHz/V, because the whole IP's frequency depends on more than the voltage on vtune while C2 relaxes. The step from the tune run's vtune to the lock by the oscillator's Kvco was therefore wrong by about 1 mV. With Sparse 1.3 the same step erred less, and its closed run drifted about 0.25 ps a cycle against the model.

## Fix
Every run of the whole deck now starts C2 15 mV below C1, near the kick at every corner, and the tune run starts C1 4 mV below the preset. The closed runs then start in the same shape as the tune run, with C1 moved from the tune run's start by the frequency error over Kvco. The move is about 2 mV, and over it the two runs differ by about 290 MHz/V against the oscillator's 278 MHz/V, so C1 errs by under 0.1 mV. The printed kick_mv is now the rise of C2 against C1 in the first 6 ns from that start, which includes about 4 mV of C2's own relaxation.
