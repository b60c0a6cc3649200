# Oscillator gain of the pfdcp bench moved with the start time

## Seen
At tt_1v80_27C the pfdcp bench read a gain of 268 MHz/V at 0.80 V when its oscillator deck released the dividers and began the first tuning window 1 ns earlier (start at 5 ns), and 237.6 MHz/V with the start at 6 ns. The second and third tuning points agreed within 1 MHz in both runs.

## Cause
The first of the three tuning points was read before the oscillator and the dividers' supply load had settled, and the quadratic fit turned that error into curvature at the lock point.

## Fix
The start stays at 6 ns, and the first window ends 11 ns into the run. The shorter tail and band steps, which saved about 40 s of CPU at tt, were kept.

The tuning run now releases div16 at 1 ns and reads every point over an even number of periods, and its first window ends 10 ns into the run (pump-tune-alternate-periods.md).
