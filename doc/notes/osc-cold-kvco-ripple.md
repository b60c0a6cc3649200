# Kvco ripple at the fast cold corner

## Seen
With two grounded-body and two well pieces, the VCO bench gave a flat Kvco at ss_1v71_125C (233 to 267 MHz/V) but a dip to 164 to 184 MHz/V around 0.85 V at ff_1v89_m40C, with peaks near 300 MHz/V at both ends. At that corner the oxide check also read 1.97 V, on a grounded-body varactor biased at 8/12 of vdda.

## Cause
At -40 C each varactor turns over more sharply, so the gap between the low and high groups shows. A grounded-body gate at 8/12 of vdda plus nearly the full tank swing at coil Q 12 and the top code exceeds 1.95 V against its body.

## Fix
The grounded-body pieces moved to the 6/12 and 7/12 taps as lvt devices, a well piece was added on the 9/12 tap, and the four pieces were resized to 32, 20, 24 and 56 um. The bench then gave 230 to 316 MHz/V at ff_1v89_m40C and 1.91 V of gate oxide.
