# Whole deck at the fast corner found no operating point with KLU

## Seen
The loop bench at ff_1v89_m40C ran out of its 45 minutes in CI, and here the ten-cycle transistor run took over 37 minutes of CPU at ff against 7.7 minutes at typical. After the lane buffer was resized it failed outright with "Transient op failed, timestep too small". A 3 ns copy of the deck with `rusage all` showed where the time went: at typical the operating point converges by dynamic gmin stepping and 3 ns take 25 s; at ff, dynamic gmin stepping, true gmin stepping and source stepping all fail, and ngspice falls back to its transient operating point (10 us of pseudo-transient by default) while the tank rings.

## What was tried
- Replacing one block at a time by its stand-in: still no operating point with any one of qdiv, div16, outgate or pfd replaced; with outgate and pfd both replaced it converged.
- .nodeset on the qdiv phases, on ckp and ckn, and on the bias loop and the pump's buffer mirror; .ic on the output gate's reference-side latches and the detector's flops; rshunt of 1e9 and 1e11 ohm; gmin of 1e-10 and 1e-9; more gmin and source steps: no change.
- Starting from power-down (pd high for 0.2 ns): the operating point converges at once, but the bias block and the bank rail then take far longer than the 17 ns before the loop closes, and the settling run slipped cycles. Not kept.
- A short transient operating point (`optran 1 1 1 10p 2n 0`): done in 47 s, but it leaves the bank rail at 0.04 V in place of 1.2 V and the bias unsettled. Not kept.
- Sparse 1.3 in place of KLU: source stepping converges in under a minute. The nodes that do not settle in the failing KLU attempts are the bias block's mirror and the pump's buffer mirror.

## Fix
Whole-IP decks (the loop bench's ten transistor cycles, loop_whole and the power bench) run with Sparse 1.3, which costs about 1.75 times KLU's CPU in the transient at typical (14 ns of the whole deck: 117 s against 67 s). The smaller decks keep KLU. Why KLU's pivoting fails on this operating point was not found.
