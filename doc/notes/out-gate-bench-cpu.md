# Gate bench over its CPU budget

The first full gate bench took about 340 s of CPU at tt_1v80_27C, over the 300 s allowed. The kit inverter that models each sampler (clkinv_16) has 40 devices, so sixteen of them outnumbered the gate and the lane buffers together, and the switching decks stepped at 4 ps.

The power deck keeps clkinv_16 on every lane. The switching decks use the same inverter with its 20 fingers merged into one device of each type, widened 5.5 % to draw the same charge per cycle (61.4 against 64.8 fC at tt before widening). It shifts the lane duty cycle by 1.3 to 1.7 ps against clkinv_16, where a plain 36 fF capacitor shifted it by 5 ps. These decks step at 10 ps. The narrowest pulse of the gating deck at ss_1v71_125C was 182.4 ps at both 8 ps and 10 ps.
