# Bench power-down driver too weak for vco_buf

With vco_buf and qdiv in the gate bench, the pd net took more than 3 ns to fall after release at tt_1v80_27C, so qdiv stayed partly in reset and the lanes never ran in the power deck. The kit inv_1 that drove pd could not discharge the power-down gates of the two vco_buf instances, over 100 fF.

The bench drives the dividers' power-down from its own clkinv_8 (pd_div). The dividers start settled and are powered down only in the power-down case of the gating deck, because vco_buf needs 2 ns at tt and over 5 ns at ss to bias itself again after power-down.
