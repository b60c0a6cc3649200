# Slow fb edge at the detector

## Seen
In the whole transistor loop at tt_1v80_27C, fb left div16 with a 429 ps edge (10 to 90 %) into its wire and the detector, against 41 ps on ref. The detector's flop clocked on fb about 55 ps after the pins crossed, so the loop locked the detector's inner edges and settled 55 to 75 ps away from the pins' lock.

## Cause
fb and cclk were driven by a 0.6/1.2 um inverter straight from the count stage, sized for 10 fF of logic. The 300 um of routing from the divider to the detector corner (30 fF in the top) had not been counted.

## Fix
Each output now has its own taper ending in 1.4/3 um and then 4/10 um in two fingers, four inversions from its Z node, so both keep their polarity and div_rst still aligns fb as before.

The drive deck of the divider bench loads fb as in the top: 300 um of wire as an RC pi, the detector's sky130_fd_sc_hd__dfrtp_1 clock pin and a logic input (sky130_fd_sc_hd__inv_1) at the far end. cclk gets the same wire and a sky130_fd_sc_hd__clkinv_4 as the root of the counter clock. Edges are read at the far end.

| corner | fb edge (ps) | cclk edge (ps) | latency (ps) |
|---|---|---|---|
| ss_1v71_125C | 74.5 | 83.7 | 1265 |
| tt_1v80_27C | 60.5 | 68.1 | 928 |
| ff_1v89_m40C | 50.4 | 56.6 | 701 |

Each edge is the slower of rise and fall, 10 to 90 %, from the divider bench's nominal run at that corner (schematic).

The latency runs from the falling clk edge that captures the release to the fb rise at the detector, less 16 clock periods. It is about 80 ps longer than before at tt_1v80_27C, which the loop bench measures in its own latency run.
