# Static offset from the load on the steering lines

## Seen
In the top assembly each of up, upb, dn and dnb carries an estimated 20 fF of routing (about 200 um). With that load the closed loop at tt_1v80_27C settled with the reference about 50 ps late, with UP pulses of 254 ps and DN pulses of 298 ps and no net charge. With 1 or 5 fF a line it settled within a few ps. The small loop in pump_check showed the same with the old pfd and cp at tt: fb_lag_ps was -54 with 20 fF a line and -3.4 with 5 fF.

## Cause
The pfd drove up and dn with a 2/1 um inverter and upb and dnb with an inverter and an always-on pass gate, sized for about 5 fF. The cp timed the up vtune switch from up but the dn vtune switch from dnb. With 20 fF the pass-gate lines became slow. With vtune forced to 0.85 V and ref and fb aligned, dnb fell 87 ps after dn rose and its low pulse shrank from 291 to 165 ps, so the dn switch conducted far shorter than the up switch. Because up and dnb have opposite polarity, any difference between rise and fall in the drivers also moves the two pulse widths in opposite directions.

## Fix
The pfd now drives all four lines with the same 6/3 um inverter. On the up and dn lines it is fed through the pass gate, and on upb and dnb through a second inverter. At 25 fF the edges are about 70 ps (20 to 80 %) at ss_1v71_125C, and the complementary lines cross within 5 ps at the start of a pulse and 15 ps at its end.

The cp times both vtune switches from up and dn alone, each through the same receiver inverter and the same NOR with tristate, so a slow line shifts the UP and DN pulses alike. The dummy switches take their early edge from inside the pump (up_in_b and dn_on), and upb and dnb only start the fast-hold timers. The pull-up of the dn switch driver (drive_dv_p) was trimmed to 1.8 um for zero net charge.

The testbench pump_check now loads each line with 20 fF. The offsets below are fb_lag_ps from its run 2 (fb edge minus ref edge), at 20 fF from the full testbench and at the other loads from run 2 alone with the wire load changed.

| corner | 0 fF | 5 fF | 20 fF | 25 fF |
|---|---|---|---|---|
| tt_1v80_27C | -0.30 | 0.00 | 1.03 | 1.30 |
| ss_1v71_125C | | 2.10 | 2.60 | 2.70 |
| ff_1v89_m40C | | -1.41 | -0.70 | -0.33 |
| ss_1v71_m40C | | | 3.84 | |
| ff_1v71_125C | | | -2.21 | |

The reset pulse stays within its limits with the new drivers (224 ps at ff_1v89_m40C, 395 ps at ss_1v71_125C and 402 ps at ss_1v71_m40C).
