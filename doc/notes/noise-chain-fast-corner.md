# The edge run stalls at the fast corner

The noise bench's edge run (noise_chain.sp, the feedback path and detector driven by a sine at the tank's swing) took 34 s of CPU at tt_1v80_27C, but at ff_1v89_m40C it had used 11 minutes of CPU without finishing when it was stopped (commit ab00507, swing 418 mV a side at 5.003 GHz), and it stalled the same way at commit 6e6c731. The deck holds vco_buf, qdiv, div16 and the detector, none of which the varactor bias changed, so the stall is older than this branch. An earlier note gives the whole bench 404 s at this corner, on earlier blocks.

No fix was made. The noise rows are judged at typical only, and at ff the tail filter's figures are printed before the edge run starts. The cause was not looked into.
