# The kick train must stop before its next kick

The kick deck was first moved to 20 kicks two cycles apart with its old stop time, 2.9 cycles after the last kick. At tt_1v80_27C in the middle of the range, the last kick's step then read -1071e9 rad/C where the fit through the other kicks gives about -430e9, and L(1 MHz) came out 0.16 dB above the 8-kick result at the same bias points.

The kick source is a repeating pulse, so a 21st kick fell 2.05 cycles after the 20th, inside the last kick's window. Its step was counted with the last kick. With the old spacing of 3.125 cycles the next kick fell after the stop, which hid the fault.

With the last kick's step left out, the other 19 kicks gave L(1 MHz) within 0.01 dB of the 8-kick result at the same bias points, at 50, 100 and 200 steps a cycle alike. The deck now stops where the next kick would start, so the last window is as long as the others, and the bench's own run at tt gave -121.16 dBc/Hz in the middle of the range, as the 8-kick deck did.
