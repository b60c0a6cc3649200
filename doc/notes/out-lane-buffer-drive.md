# Lane buffer too weak for 65 fF at 2.5 GHz

A first lane buffer with a 4 um PMOS driving the 40 fF sampler (clkinv_16) and the 25 fF wire branch peaked at 1.3 V at tt_1v80_27C in a scratch sizing deck. The PMOS gives about 150 uA/um, so 4 um needs about 200 ps to charge 65 fF, the whole half period.

The driver is now 3.2 um NMOS and 7.5 um PMOS, which swings the sampler to within 0.1 V of both rails at tt. At ss_1v71_125C the lane output still does not settle fully in a half period, so the first pulse after a long low is about 10 ps shorter than the later ones. A larger driver would remove this, but the 14 mW budget of the gate and the sixteen buffers was already at 13.96 mW in the power deck at tt_1v80_27C.
