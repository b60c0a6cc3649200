# First lane pulse after opening at the slow corner

At ss_1v71_125C the first high pulse after every opening of the gates was 12 to 14 ps shorter than the steady ones in the stand-in bench. The inner node and the output of the lane buffer do not settle within a half period at that corner, so an edge that starts from a fully settled level arrives later than in the steady state. In a scratch deck with an ideal supply the shortfall was still 8 to 11 ps, and a lane buffer with twice the driver made it larger, because its inner node then settles more slowly. The rest comes from the package ringing at about 0.7 GHz when sixteen lanes start at once, which also moves the following pulses by 2 to 4 ps.

The shortfall is handled by the duty cycle. A positive lane duty cycle at ss lengthens the high pulses and costs the low ones, and the mux stack width moves the duty cycle at ss about three times as much as at ff. With a 4.5 um stack the duty cycle at ss was +2.9 ps and the narrowest pulse 187.8 ps (first high pulse), with 4.3 um it was +8.6 ps and 187.4 ps (low pulses during the ringing). The stack is 4.4 um, which gives +6.1 ps and 190.0 ps in the stand-in bench at ss.
