# Divider margin over the oscillator's top frequency at the slow corner

## Seen
The divider check deck drove the chain at 1.1 times the highest oscillator frequency of each corner. At ss_1v71_125C, 5.66 GHz, the Ib and Qb phases stopped toggling (Ib reached only 0.68 V). The divider bench's margin sweep later showed the same corner failing at 1.05 times its top frequency of 5.16 GHz, at both the trimmed swing (0.3 V a side) and the amp_ok swing (0.15 V a side).

## Cause
Two things ran out at once. The clocks from vco_buf swung only from 0.13 to 1.55 V at 5.7 GHz, because the 850 ohm series resistor at its output and the qdiv clock input made a pole near the clock frequency. With the low clock level at 0.15 V and above, the Y precharge PMOS of each flop (2 um) could not restore Y within the clock-low half, so Z fell only part way and the next toggle was missed.

## Fix
The series resistor is now 620 ohm (a lower value gains more margin here but lifts the clock peak at ff, see div-buffer-overshoot-fast.md), and the Y precharge PMOS of all four flops is 3 um. Wider stacks, a wider stage-3 PMOS and a wider toggle input were tried and made the margin worse, because their clock and Z loads cost more than their drive gained. The self-bias resistors of vco_buf went from 28 to 16 kohm, so the buffer settles within 4 ns of a start at ss and a short bench reads a settled duty cycle.

Divider bench, margin sweep in steps of 0.1 (schematic): 1.1 at ss_1v71_125C, where 1.2 fails at both swings, and 1.2 at tt_1v80_27C and ff_1v89_m40C, the top of the sweep (a sweep to 1.3 passed there too). The slow corner therefore meets the rule with less than 0.1 to spare, and 1.15 fails there at the amp_ok swing.
