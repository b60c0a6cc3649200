# Reference PMOS of the mux too small for bypass at cold slow

With the reference PMOS of each mux stage cut from 2 um to 1 um to lower the load on oi, the bypass_a deck at ss with 1.71 V and -40 C failed: clk_i0 did not carry the reference 1 ns after its rising edge. That PMOS is the only pull-up of the mux output in bypass. The shared pass gate fell 230 ps after the reference edge, and 0.77 ns later 1 um had still not lifted oi, with its four lane inputs and 20 fF of wire, far enough for the lanes to follow.

The reference PMOS is now 2.5 um and the two shared pass gates have 2 um NMOS and 3 um PMOS. In the same deck the lanes follow a reference edge 0.65 ns after it at cold ss.
