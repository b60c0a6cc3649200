# Operating point of the whole top at the fast corner

## Seen
At ff_1v89_m40C the whole top (pll.top, as in the loop and power benches) finds no operating point: dynamic gmin stepping, true gmin stepping and source stepping fail with Sparse 1.3, and the transient operating point runs for many minutes with the tank in the deck. The pfdcp bench's oscillator decks failed the same way until they were given .nodeset guesses for the bias loop.

## What was tried
Op-only copies of the loop bench's ff deck were run for 150 s each. The failure stayed with the late latch's feedback cut, with the latch taken out, without the decap block, with the old 0.2 Ohm and 0.5 nH supply lines, with the dividers and with the oscillator blocks of the previous commit, with all of these together, with .nodeset guesses on the bias loop, and with the bias block's start-up pull-up made eight times stronger (its source stepping then failed after about four minutes). The bias block alone, fed from an ideal 1.89 V with resistive loads on icp_ref and ipk_ref, converges at once at ff. Small decks in which the oscillator had been removed also failed, but they left the tail coil's nodes floating, so they do not point at the bias block.

A bisection from a converging copy (the blocks of the previous commit, the old supply lines, no decap, the latch's feedback cut, at band 13) brought the failure back with the new qdiv alone, whose only change is four wider precharge devices, and not with the new oscillator blocks or the new div16. The current deck at band 12 with the old qdiv still failed, so the operating point depends on the codes and on more than one block.

## Status
For the pfdcp decks the cause is div16, not the bias block (pump-ff-divider-operating-point.md). The bias block alone has one operating point at ff_1v89_m40C, reached from a guess at zero current as well, and its start-up circuit (a 0.5 uA pull-up on kick, cleared by the output diode's gate) keeps the zero-current state from being an equilibrium. The bias block is unchanged. The whole top was not run again.
