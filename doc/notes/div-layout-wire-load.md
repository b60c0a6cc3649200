# Divider layout: wire load and spacing (open)

## Seen
The first layout of qdiv (four rows in ring order, four channels a row, tracks on met3 and risers on met4) passed DRC and LVS at once, but its extracted netlist carried 15 to 19 fF of wire on the u nodes and 15 fF on each Z node and clock. With it the divider bench at tt_1v80_27C and ss_1v71_125C stopped dividing at 5.0 GHz (phase i stuck), and the clocks from vco_buf swung only 0.13 to 1.63 V against 0.03 to 1.81 V on the schematic.

The row module was then changed twice. Stubs moved to met1, tracks to met2 and risers to met3, the wide devices were folded, and each row got one channel with an NMOS half and a PMOS half, with the diffusion pins 0.35 um from the gates so that their stubs pass the gate pads. The wire fell to about 10 fF on each Z node and clock, 11 fF on the u nodes and 4.5 fF on the Y nodes.

| Layout | Z node, fF | u node, fF | clock, fF | spacing alone at tt_1v80_27C, ps |
|---|---|---|---|---|
| four channels, met3 tracks | 14 to 16 | 16 to 19 | 15 to 16 | does not divide |
| one channel, met2 tracks, reset inverter at the row's end | 9 to 10 | 9 to 12 | 11 | 29.7 |
| as above, reset inverter beside the reset devices | 9 to 10 | 9 to 11 | 11 | 8.13 |
| cross pair halves in their own rows | 9 to 10 | 11 to 13 | 11 | 14.6 |
| one channel a row with NMOS and PMOS stubs ordered, no halves | 9 | 9 to 11 | 10 | 12.7 |
| toggle input after the Z stack (kept) | 7 to 11 | 9 to 11 | 10 to 12 | 7.47, later 4.53 |
| two clock rows in the middle, tapers outside, rails mirrored | 9 to 12 | 8 to 11 | 8 to 9 | does not divide |

The spacing figures come from the spacing bench (signoff/qdiv.toml, nominal run, extracted layout) at the moment of each layout. The bench loads qdiv with the drawn output gate, whose layout changed between the last two readings of the kept layout, and the figure moved from 7.47 to 4.53 ps with it. The four phases therefore also depend on how evenly the gate's layout loads them.

With the kept layout the divider bench on the whole clock chain still does not divide at tt_1v80_27C: the phases skip clock cycles (periods of 370 to 1020 ps against 400 ps). The clocks from vco_buf swing 0.12 to 1.62 V with a 10 to 90 % rise of about 84 ps into the extracted qdiv, against 0.03 to 1.81 V and 60 ps into the schematic. A scratch run with vco_buf's output devices 1.5 times wider and its series resistor at 410 ohm moved the swing only to 0.12 to 1.69 V and still skipped cycles, so the edge is set before the output stage.

## Cause
Every net with pins in both halves of a row runs a met3 riser across the channel, and every net that crosses a row runs one over the row's full height of about 12 um. The u nodes of I and Ib, and of Q and Qb, meet in a cross-coupled pair, so they cross a row whatever the order. With the reset inverter at the row's end, rstb ran 15 um beside the u node of I and added 2.6 fF to it. Small differences between the rails in what their risers pass then show as spacing. The u nodes' slow edges turn into duty error at the output stage, because the output stage's threshold sits on a slow edge.

The schematic has no wire on these nodes, and the divider margin at ss was 1.1 (the figure's grid is 1.0, 1.1, 1.2). vco_buf's series resistor was set against the schematic's clock load.

## Fix
Not done yet. The rows must be shorter and the cross-row nets fewer: each rail's N and P devices of one inverter on one poly line (standard-cell style) so that inverter outputs need no riser, the cross pairs between the two rows they join, and every row with the same neighbours above and below (a dummy row at each end). qdiv's stages and vco_buf's output must then be sized against the extracted load, and the divider bench and the margin rerun on the extracted netlist.
