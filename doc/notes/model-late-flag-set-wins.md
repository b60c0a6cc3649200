# Model's late flag settled half-way

Failing case: in model/fujclk_pfdcp.va the late flag was charged by the expired pulse timer and discharged by late_clr at the same rate. With both high it settled at half the rail, which is the threshold of the bridge that reads it, so a pulse of 3.2 to 6.4 ns that expires while late_clr is high was seen at random by the logic. The transistor pump latches it.

Cause: the model's set and clear were written as two equal currents.

Fix: the clear term is multiplied by the inverse of the expired flag, so set wins over clear as in blocks/cp.spice. A deck with an UP pulse held long and late_clr high throughout now reads late at 1.80 V, against 0.90 V before (ngspice with the OSDI file of each version, run outside the benches). OpenVAF compiles the new line, which stays continuous-time.
