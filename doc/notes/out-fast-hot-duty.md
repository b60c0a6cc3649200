# Lane duty cycle at the fast hot crossing

At ff with 1.71 V and 125 C the stand-in power deck gave a lane duty error of 19.7 ps and a narrowest pulse of 176.9 ps. A scratch deck with the mux and lane buffer in several sizings side by side showed where it came from. The regular-Vt NMOS stack of the mux stage falls late at that corner only, by about 10 ps against 5 ps for the stack of the gate stage before it, and the slow fall of oi slows the rise of the lane buffer's inner node, which delays the fall of the lane output again. The lane duty also moved by about 2.6 ps with the level of ref, because the pass node sat on the upper device of the mux stack and was kicked by the output.

The mux stack is now low-Vt and 4.4 um wide, with the gate input on top and the pass input next to ground. With the pass device at the bottom the static pass node is no longer kicked through the stack, so I and Q share one pass gate again and Ib and Qb the other. In the stand-in power deck at the fast hot crossing the duty error is now 7.1 ps, of which about 6 ps comes from the stand-in phases themselves, and the narrowest pulse of the full bench is 189.8 ps.

Note that hvt PMOS in the lane buffer moves the duty cycle the other way by over 50 ps at that corner, so it cannot serve as a trim.
