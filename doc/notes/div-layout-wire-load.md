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

## Clock buffer and stage sizes
The clock edge is set at vco_buf's output pair. Probed in the divider bench at tt_1v80_27C, the predriver nodes (amp7 and amp7b) swing 0.13 to 1.5 V with a 66 ps rise into both the schematic and the extracted qdiv, and amp5 is unchanged as well. Only the drive node changes, from 0 to 1.83 V on the schematic to 0.03 to 1.73 V on the extracted divider, and the clocks follow it through the series resistor. The output pair must therefore grow together with the predriver, its coupling capacitor and the stage before it. The table gives the runs of the extracted qdiv behind such buffers. f_top is 5.35 GHz at tt_1v80_27C, 5.12 GHz at ss_1v71_125C and 5.56 GHz at ff_1v89_m40C.

| vco_buf | Corner | Divider bench, 5.0 GHz | Margin | oxide_v at ff_1v89_m40C, V |
|---|---|---|---|---|
| as set for the schematic | tt_1v80_27C | skips cycles | not reached | 1.934 |
| as set for the schematic | ff_1v89_m40C | divides, 13.1 ps spacing error | 1.0 | 1.934 |
| stages 7 and 8 2.5 times, stage 6 1.5 times, coupling capacitor doubled, 250 ohm series and 380 ohm split resistors | tt_1v80_27C | divides, 15.5 ps spacing error | below 1.0 | 1.954 |
| as above | ss_1v71_125C | skips cycles | not reached | 1.954 |
| as above | ff_1v89_m40C | divides, 11.1 ps spacing error | 1.1 | 1.954 |
| as above, 400 ohm series resistor | tt_1v80_27C | divides by three | not run | 1.951 |

The clock peak limit leaves no room for this buffer. The oxide figure comes from the vco testbench, which loads each clock with 13 fF. A clock input of the drawn divider takes about 30 fF of charge a rising edge at tt_1v80_27C (16 fF on the schematic). With 30 fF on each clock of the vco testbench, the larger buffer reads 1.936 V.

qdiv was then resized behind the larger buffer. Each trial below was redrawn and extracted, and run on the margin deck at 1.1 times f_top (5.88 GHz at tt_1v80_27C, 5.64 GHz at ss_1v71_125C). The trials at ss_1v71_125C that failed at 5.0 GHz were run on the divider bench. The doubled divider was also run behind a buffer with stage 8 at 3.5 times and stage 7 at 3 times, which failed at ss_1v71_125C as well.

| qdiv change | tt_1v80_27C | ss_1v71_125C |
|---|---|---|
| toggle input PMOS pair 4 um, copies to match | fails | fails at 5.0 GHz |
| Z pull-up 4.5 um, Z stack 2 um | fails | fails at 5.0 GHz |
| Y stack 3.5 um, Z pull-up 4.5 um | fails | not run |
| as above, toggle input NMOS 1.5 um | divides by three | not run |
| as above, Z stack 2.5 um, Y precharge 4 um | fails | not run |
| Y, Z and toggle stages 1.5 times | fails | fails at 5.0 GHz |
| Y, Z and toggle stages 2 times | divides, 11.4 ps | fails, also at 5.0 GHz |

To find which wire costs the speed, the wire capacitors of the extracted netlist were removed by group, with the devices as drawn and the larger buffer. The figures are spacing errors.

| Wire removed | tt_1v80_27C, 1.1 times f_top | ss_1v71_125C, 1.1 times f_top |
|---|---|---|
| none | fails | fails at 5.0 GHz |
| all | divides, 1.0 ps | divides, 1.7 ps |
| Z nodes | divides, 5.2 ps | fails |
| half of it on the Z nodes | divides, 26 ps | fails |
| Y nodes | divides, 10.1 ps | not run |
| Y and Z nodes | not run | divides, 11.1 ps |
| X node, clocks, or t and u nodes | fails | not run |
| three quarters of every wire | not run | fails |

The Y and Z nodes set the speed, and at ss_1v71_125C a quarter of their present wire is already too much. The schematic itself passes 1.1 there with little to spare. In the doubled divider at ss_1v71_125C the X node reached only about 1.0 V within the clock-low half, so the next rising clock found Y partly discharged and Z between the rails. Such a divider can lock into division by three (phases with a period of three clock periods to the end of the run), which the rebuilt complement rail does not correct.

## Fix
Not done yet. The rows must be shorter and the cross-row nets fewer: each rail's N and P devices of one inverter on one poly line (standard-cell style) so that inverter outputs need no riser, the cross pairs between the two rows they join, and every row with the same neighbours above and below (a dummy row at each end). qdiv's stages and vco_buf's output must then be sized against the extracted load, and the divider bench and the margin rerun on the extracted netlist.
