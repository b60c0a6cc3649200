# Standard-threshold varactor on a high tap overstresses its oxide

## Seen
The first nfet_01v8 core moved every varactor gate up one twelfth of vdda to make up for the higher threshold. The VCO bench's stress points at ff_1v89_m40C (coil Q 12, tail code 7) then read 1.951 V gate to body on xvn2, the second grounded-body piece, at vtune 1.30 V in bands 0 and 15.

## Cause
A grounded-body piece is depleted at the top of the window, so its small capacitance passes about 90 % of the tank swing to the gate. With the gate biased at 8/12 of 1.89 V and a tank swing near 0.76 V a side, the gate reaches 1.95 V against its body.

## Fix
The ladder now has 24 units, and the second grounded piece sits on tap 15 of 24 (0.075 V lower). The core's devices stayed under 1.93 V at the same points, and the worst oxide on the bench is again a vco_buf device.
