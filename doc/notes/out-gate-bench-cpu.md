# Gate bench over its CPU budget

The first full gate bench took about 340 s of CPU at tt_1v80_27C, over the 300 s allowed. The kit inverter that models each sampler (clkinv_16) has 40 devices, so sixteen of them outnumbered the gate and the lane buffers together, and the switching decks stepped at 4 ps.

The power deck kept clkinv_16 on lane 0. The switching decks used the same inverter with its 20 fingers merged into one device of each type, widened 5.5 % to draw the same charge per cycle (61.4 against 64.8 fC at tt before widening). It shifts the lane duty cycle by 1.3 to 1.7 ps against clkinv_16, where a plain 36 fF capacitor shifted it by 5 ps. These decks stepped at 10 ps. The narrowest pulse of the gating deck at ss_1v71_125C was 182.4 ps at both 8 ps and 10 ps.

## One warm-up for every switch

With the real vco_buf and qdiv the bench grew to five decks of 10 to 34 ns, each with its own 6 ns warm-up, and cost 273 to 478 s of CPU a corner. Every deck ran at its maximum step throughout, so the CPU follows the number of time points and the cost of each.

The bench now runs two decks. gate.sp warms the dividers up once and then runs, in one transient, the power-up with gate_en asserted, two closings and openings of the gate, both bypass switches and the power-down with its wake-up. Each switch keeps its phase against the lane clock and the reference from the older decks. The second bypass request comes four reference periods after the first, and one reference period is 130 ps longer so that the second switch meets the clock at another phase. The power-down comes last because vco_buf needs over 5 ns at ss to bias itself again. gate_stopped.sp keeps its 20 ps step and warms up for 2 ns only, because run low holds the PLL side cleared. Both decks use KLU, which gave the same waveforms as Sparse in two thirds of the CPU, and device bypass. Bypass moved the narrowest pulses of gate.sp by under 0.1 ps at tt_1v80_27C and ss_1v71_125C. In gate_stopped.sp it moved the slow reference edges at the lanes by up to 9 ps at ss_1v71_125C, which is why the narrowest pulse of that deck, 3.05 ns, reads 7 ps lower than before.

A 20 ps step was tried on the gating deck at tt_1v80_27C and rejected, because it moved the lane edges by up to 11 ps and the narrowest pulses by 1.3 to 2.5 ps.

| Corner | CPU before, s | CPU after, s | min_pulse before, ps | min_pulse after, ps | duty_error_ps before | duty_error_ps after |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 374 | 167 | 188.47 | 188.73 | 7.78 | 9.44 |
| ss_1v71_125C | 273 | 133 | 181.69 | 182.00 | 14.12 | 15.54 |
| ff_1v89_m40C | 478 | 170 | 188.73 | 188.96 | 7.93 | 9.51 |

These are `signoff sim` runs of the schematic, one corner at a time with -j 1, on a machine that other runs shared. The CPU of a deck varied by up to a factor of two between decks of similar length, so you should read the CPU figures to about 20 %.

Note that the power and the duty cycle now come from the power-up window of gate.sp, on the merged sampler at a 10 ps step, where they came from a 4 ps deck with clkinv_16 on lane 0. duty_error_ps reads 1.4 to 1.7 ps higher than before, as the merged sampler alone was found to shift it, and no row reads it. power_mw moved by less than 0.6 %.
