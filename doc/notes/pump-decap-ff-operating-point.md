# MOS decoupling stopped the operating point at the fast corner

## Seen
With the first decap block (100 pF of MIM and eleven nfet_01v8 MOS capacitors of about 25 pF on each rail), the pfdcp bench's oscillator deck at ff_1v89_m40C found no operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point had not finished after 8 minutes of CPU. The same deck converged at once with the MOS capacitors left out.

## What was tried
One large nfet in place of the eleven, the same as pfets in their own n-well (eleven with L 8, eleven with L 4, one with L 4) and KLU in place of Sparse 1.3. One pfet of W 4400 um and L 8 converged, and every other variant failed, so the operating point is fragile rather than held back by one device.

## Fix
The block holds MIM capacitors alone, 300 pF on each rail. A capacitor is open at DC and leaves the operating point as it was without the block. The package check deck reads a Q of 1.62 on vdda at tt_1v80_27C, against 1.59 with the MOS capacitors.

The detector, placed in the pfdcp bench's oscillator deck as the load on fb, stopped the operating point at ff_1v89_m40C in the same way with the MIM-only block, and so did a 1 kOhm driver on the dividers' power-down input. With the oscillator and dividers taken out, gmin stepping still failed at the time, and the pfdcp decks were given .nodeset guesses for the bias loop's four nodes (the values it settles to at ff), with which source stepping converges in about 12 s. With the blocks of v0.2 the lock deck converges without them, and the decks that still fail hold div16 (pump-ff-divider-operating-point.md). A 2 fF capacitor stands for the detector's clock pin in the oscillator deck, and the detector itself runs in the lock deck.
