# Whole transistor loop is too slow for CI

## Seen
The first closed loop with every block on transistors (typical corner) took 721 s of CPU for 56 ns of simulated time, 12.9 s a nanosecond. Settling from a 350 ps start error needs about 0.8 us after the loop closes, so one corner would have taken close to three hours.

## Cause
The deck has about 760 MOSFETs and 4,916 circuit equations, because every kit device adds its internal body and drain-source nodes. ngspice's accounting (`rusage all`) showed 3.2 Newton iterations a time point, 7 ms of device load and 3.6 ms of Sparse 1.3 factoring per iteration. Removing any single block cut at most a third of the time, so no one block is to blame.

## Fix
Transient decks run with the KLU solver, which cut the factoring from 12 s to 2.5 s in a 3 ns sample, and a 5 ps largest step, which cut the time points by 40 % and shifts the oscillator by about 10 MHz in every deck alike. That brought the whole deck to about 5 s a nanosecond, still over an hour a corner. The loop bench therefore settles the loop with a behavioural oscillator and dividers fitted to the transistor oscillator at the corner, around the detector, pump, filter and bias on transistors, and then runs ten reference cycles of the whole transistor deck started near lock, which show the divide count and the sign of the correction. The whole transistor settling stays available as the bench loop_whole (`make loop-whole`).

Later the whole-IP decks moved back to Sparse 1.3, because KLU found no operating point at ff_1v89_m40C. Since the fast corner powers up from pd, KLU converges there as well, and every deck of the loop and power benches runs with KLU (doc/notes/loop-ff-operating-point.md).
