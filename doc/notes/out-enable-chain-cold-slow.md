# Enable chain too slow at cold slow

In the stand-in gating deck at ss with 1.71 V and -40 C, the last Ib pulse before the gates closed was 170.4 ps wide. The I synchroniser flop, clocked through a local inverter, took about 230 ps from the I rising edge to its output, so its inverted output reached the I latch only near the end of the I low half. The I enable then changed just before I rose, the Ib latch missed its own window and closed the Ib enable a period later, while Ib was already rising.

A first fix fed the Q latch from the I enable instead of its own flop, to save that flop. In the same deck it cut the last Q pulse to 169.1 ps, because a latch takes about 134 ps at cold ss and the hop from the I latch to the Q latch then needs two latch delays and an inverter within 300 ps.

The synchroniser flops now take the phases as their clocks without a local inverter, the second Q flop stays, and the latch output inverters and the inverters that drive latch inputs are larger. I and Ib carry a dummy gate load equal to one flop clock input, so the four phase loads stay equal. In the stand-in gating deck every enable now settles at least 41 ps before its phase rises at cold ss, and at ff_1v89_m40C it moves at least 45 ps after its phase falls, which is the hold side of the same path. The narrowest pulse of that deck at cold ss is 192.6 ps.
