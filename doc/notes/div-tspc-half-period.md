# Sampling flops missed the toggle at 6 GHz

## Seen
The first qdiv used three-stage TSPC flops throughout, with stage B sampling the buffered output of stage A. At the typical corner and 6 GHz there were no q edges, and at 5 GHz ib stayed high.

## Cause
Z of stage A rose 80 to 100 ps after the clock edge, because the stage-3 PMOS was 1 um and the Y precharge PMOS under 1 um did not finish within the half period. The flop that builds ib could only start its input stage in the clock-low half, when its data arrived too late.

## Fix
Stage B and the two complement flops take the previous Z node straight into their stage 2, since that node is held for their whole evaluation phase. The stacks use low-Vt NMOS, stage 3 has a 3 um PMOS and the precharge a 2 um PMOS. qdiv then divided at 6 GHz at the typical and fast corners, and at 5 GHz at every corner. The slow corner still fails at 5.8 GHz.
