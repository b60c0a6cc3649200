# Divider bench start and settling

The spacing deck (qdiv.sp) used to start every block in power-down. vco_buf then took about 2.5 ns to bias its coupling nodes again, and the lanes only switched after 2.8 ns, so most of the 7.6 ns run was warm-up. The buffers and the gate now start from the operating point, with qdiv held in reset there, and the run ends at 4.4 ns.

## Bond wire ringing

With the buffers started early, the spacing read in successive 1.6 ns windows still moved by 0.2 to 1.4 ps at tt_1v80_27C, and the ckp duty cycle by 0.7 %, with a period of about 2 ns. A deck without the lanes settled within 0.1 ps by 3.6 ns, so the cause is the current step when the sixteen lanes start, which rings the bond wire against the die capacitance. The deck had one 100 pF capacitor on vddd, while the decoupling block holds vddd with three. The package damping is sized for 0.3 nF on the die, so the deck now carries 300 pF. The ringing is slower and smaller with it, but it does not die out within the run, so you should read the nominal spacing to about 0.3 ps (it was about 0.4 ps in the 7.6 ns deck as well).

## Operating point at the fast corner

With the buffers awake at the operating point, qdiv's clock stacks sat at mid-supply and the operating point needed source stepping at ff_1v89_m40C (35 s of CPU). The clocks are now held low by .ic for the operating point only. The default dynamic gmin stepping still failed there and its fallback cost 15 s, so the spacing and drive decks set gminsteps=20, which goes to source stepping after a few steps. The operating point came out the same to the last printed digit, in 5.6 s.

## Margin runs

The margin deck runs once for each ratio and swing. Cutting it to 4 ns made qdiv fail at ss_1v71_125C even at 1.1 times the top frequency, because at 5.6 GHz the buffers needed about 3 ns to reach a steady swing. The runs keep their 7 ns. The bench steps down from 1.2 times the top frequency and stops at the first ratio that divides, and the second swing starts no higher than the first reached, so the lower ratios are not run once a higher one divides. This assumes that a divider that divides a drive also divides every slower one between 1.0 and 1.2 times the top frequency.

## Results

Nominal runs of the blocks as they were before the taper change (see the note on phase spacing under mismatch), schematic, one corner at a time with -j 1 on a machine that other runs shared, so you should read the CPU to about 20 %. Each cell reads before / after.

| Corner | CPU, s | iq_error_ps | lane_iq_error_ps | clock_duty_pct | margin_ratio | fb_edge_ps | cclk_edge_ps | fb_period_step_ps |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 284 / 164 | 0.452 / 0.745 | 0.612 / 0.598 | 51.32 / 51.15 | 1.2 / 1.2 | 60.46 / 60.46 | 68.10 / 68.10 | 0.016 / 0.016 |
| ss_1v71_125C | 262 / 105 | 1.668 / 1.142 | 2.092 / 1.739 | 52.65 / 51.10 | 1.1 / 1.1 | 74.51 / 74.51 | 83.70 / 83.70 | 0.033 / 0.033 |
| ff_1v89_m40C | 367 / 100 | 0.108 / 0.545 | 0.305 / 0.636 | 50.77 / 50.75 | 1.2 / 1.2 | 50.35 / 50.29 | 56.60 / 56.60 | 0.065 / 0.066 |

The spacing figures moved by up to 0.5 ps, within the ringing described above. The ckp duty cycle at ss_1v71_125C fell by 1.5 %, because the old deck read it only 5 ns after the buffers woke, which at ss is about the time they take to bias themselves. A mismatch sample cost 47 to 56 s before. After, the 20 samples of one `signoff sim` run at tt_1v80_27C took 16 to 21 s each (on the widened qdiv), and up to 33 s while the machine was busy. The drive deck now stops at 22.4 ns, which still holds the third fb edge at ss_1v71_125C by 0.8 ns.
