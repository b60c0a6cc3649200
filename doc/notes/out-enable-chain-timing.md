# Output gate enable chain too slow for flops

The first gate used a flop for each enable, clocked on the falling edge of its own phase, with each flop sampling the one before it. In a scratch run of the gating deck at tt_1v80_27C the Q lanes opened before the I lanes and the first I pulse was cut, and at ss_1v71_125C the Ib and Qb lanes opened a cycle late.

Clock-to-q of the flop with its local clock inverter was 130 to 180 ps at tt, while a hop from one phase to the next leaves 100 ps and a hop to the complement 200 ps, less setup. Any chain of flops that opens the four phases in order within one period needs such a hop.

The enables are now latches that are open while their own clock is low, so a late input only moves the enable later inside the low phase. Each latch gets its input before it opens: a second synchroniser flop clocked on Q feeds the Q latch, and the Ib and Qb latches take the I and Q enables instead of the Q and Ib ones. At ss_1v71_125C every enable now settles 46 to 84 ps before its clock rises.
