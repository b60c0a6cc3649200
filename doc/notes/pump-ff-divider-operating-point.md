# Operating point of the pfdcp decks at the fast corner

## Seen
At ff_1v89_m40C the oscillator decks of the pfdcp bench found no operating point without .nodeset guesses on the bias loop. Dynamic gmin stepping, true gmin stepping and source stepping failed, and ngspice fell back to a transient operating point. The earlier notes on this (pump-bias-startup.md, pump-decap-ff-operating-point.md) put the cause in the bias block's self-biased loop.

## Cause
The cause is div16, not the bias loop. The cases below are operating points only, at ff_1v89_m40C, with the blocks of v0.2 and ngspice's transient fallback cut to 10 ns.

| deck | div16 in the deck | bias guesses | result |
|---|---|---|---|
| bias block alone, 1.89 V, resistive loads | no | no | converges by plain Newton, by gmin stepping alone, by source stepping alone and from a guess at zero current |
| lock deck (pfdcp.sp) | no | no | converges by dynamic gmin stepping in 2 s |
| scan deck at band 8 and tail code 7, and at band 13 and tail code 2 | no | no | converges by dynamic gmin stepping |
| tuning deck at band 12 and tail code 2, qdiv running | no | no | converges by dynamic gmin stepping |
| as above with div16, running or held in power-down and reset | yes | no | every method fails, also with `rshunt=1e12` |
| as above with div16 | yes | yes | converges by source stepping in 13 s |

Every case that converges puts the bias loop at the same point (mirror 1.184 V, sense 0.769 V), so the bias loop has one operating point at ff and its start-up works. The guesses only steer source stepping past div16 and do not choose a bias state. div16's TSPC stages hold their state on dynamic nodes, which at DC are set by leakage alone, and that is least at -40 °C. A 1 TOhm shunt from every node to ground (`rshunt`) did not help, so which of its nodes stops the solver was not found.

## Fix
The scan deck (pfdcp_osc.sp) leaves div16 out, because there it only hangs on qdiv's static output, and it runs without guesses at every corner. The lock deck runs without guesses as well. The tuning deck (pfdcp_tune.sp) needs div16 for fb's edge and keeps the guesses, with the reason beside them. blocks/bias.spice is unchanged, since nothing in it needs mending.

The whole top of the loop and power benches also holds div16 and fails at ff in the same way (loop-ff-operating-point.md). That it has the same cause is likely but was not run.
