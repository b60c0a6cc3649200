# Kvco dip at the fast cold corner with four nfet_01v8 pieces

## Seen
With four nfet_01v8 pieces a side (grounded body on taps 14 and 15 of 24, vtune well on taps 20 and 22), the VCO bench gave 278 MHz/V at 5.0 GHz at tt_1v80_27C but 211 MHz/V at ff_1v89_m40C. The tuning curve of band 13 at that corner fell to 209 MHz/V around vtune 0.8 V and rose to 358 MHz/V near 1.15 V.

## Cause
At -40 C the well pieces turn over about 0.1 V higher in vtune than at 27 C, while the grounded-body pieces barely move, so the gap between the two groups opens at the preset. The sharper transitions of the cold corner deepen the dip.

## Fix
A fifth piece in the vtune well on tap 17 fills the gap, and the pieces were resized (25, 15, 15, 13 and 50 um). The fixed tank capacitor was raised to keep the band plan in place. The bench then gave 256 MHz/V at 5.0 GHz at ff_1v89_m40C (234 to 317 MHz/V within 0.45 V of the lock point).
