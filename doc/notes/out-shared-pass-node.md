# Shared reference pass node shifted the Q phase

With one reference pass gate shared by the I and Q mux stages, the oq pulses at ss_1v71_125C were 3 to 4 ps longer than the oi, oib and oqb pulses in a scratch steady-state deck. The pass node, static in PLL mode, bounced between 1.56 and 1.86 V because both 5 um stacked devices coupled their outputs into it, and the Q edge always arrived while the node was still recovering from the I edge.

Each phase now has its own pass gate, so every pass node is kicked by its own output only, and the four output pulses agree within 2 ps.
