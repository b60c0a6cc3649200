# qdiv outputs too weak for their load at the slow corner

## Seen
With each phase loaded as in the top (12 fF of outgate clock input, 15 fF of wire and, on I, the div16 input), the first-cut qdiv at ss_1v71_125C gave phases that swung from 0.24 to 1.66 V and were 55 to 60 % high. The gate bench could not run on the real dividers at that corner, and the divider check deck read the phases with 5 fF gate loads in place of the outgate, so it had not shown it.

## Cause
The output inverters (1.5/3 um) had been sized for 10 fF. The rise of each phase took 106 ps at ss, over half the 200 ps half period at 2.5 GHz. The Z node of each flop also rises one stage later than it falls, which by itself makes each phase high for longer than half the period.

## Fix
The output stages are now 4.6/7.2 um (two fingers) behind a 1.2/2.4 um taper, and the toggle inputs of stage A are 2 um so that X reaches its full level in the clock-low half at ss. A weak cross-coupled inverter pair between each complementary pair of taper nodes pulls their edges to the mean; at a third of the taper's drive it leaves about 3 % for the output ratio to trim, and a stronger pair made the operating point fail to converge. The dummy loads that equalise the Z nodes now have their drains on their own rail, which removes their Miller charge like the real toggle input and leaves no node floating.

Divider check deck (`signoff sim signoff/fujclk.toml divider_check`, schematic) at 5.0 GHz: phases rail to rail and 48.9 to 49.4 % high at ss_1v71_125C, 50.5 to 50.8 % at tt_1v80_27C and ff_1v89_m40C; A-to-B margin 0.95 at ss; qdiv 2.9 mW at ss.
