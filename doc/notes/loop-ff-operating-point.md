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

## Again in v0.2
After the divider and output-gate changes of v0.2, the whole deck at ff_1v89_m40C found no operating point with Sparse 1.3 either. Swapping every leaf block back to its v0.1 version, dropping the decoupling block or going back to the old supply feed each still failed within 7 minutes. With pd high through the operating point it converges at once, because the buffers' inputs are grounded and the dividers reset, so every flop has a defined state. At ff the whole deck now powers up from pd (released after 0.1 ns) and starts the two slow nodes where pd leaves them far off: the pump's 10 pF dummy at vtune and the bank rail at two thirds of vdda. The first try without those two initial conditions drifted from 13.7 to 18.8 ps over the ten cycles with vtune rising, and its settling run, which powered up from pd too, slipped cycles. The settling run has behavioural dividers and starts from its operating point with pd low at every corner, and the other corners keep pd low as before, because a power-up from pd left the whole deck 22 MHz low at the end of the tune run at tt_1v80_27C.

## KLU again
With the power-up from pd, the whole deck at ff_1v89_m40C finds its operating point with KLU too (gmin stepping fails, source stepping converges), and tt_1v80_27C and ss_1v71_125C converge by dynamic gmin stepping. Every whole-IP deck (benches/top.sp) therefore runs with KLU again. At typical the ten transistor cycles took 465 s of CPU against 978 s with Sparse 1.3 on the same loaded machine, of which about 8 % comes from the shorter open run.
