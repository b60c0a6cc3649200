# Drawn divider behind vco_buf at the slow corner (open)

## Seen
Behind vco_buf the extracted qdiv does not divide by 2 at ss_1v71_125C at 5.0 GHz, so the IP does not lock at that corner with the drawn divider. The same holds at the crossings ss_1v71_m40C and ss_1v71_125C_rclow. It was seen in runs of the extracted hand layout behind the schematic vco_buf, driven from a sine at the swing that ramp and trim reach there and loaded as in blocks/fujclk.spice, and in the whole IP at ss_1v71_125C with both drawn blocks and the loop closed as the sequencer closes it. The schematic qdiv divides by 2 in the same decks.

The project's own runs of the extracted qdiv did not show it. Its figures behind vco_buf are from the IP's qdiv bench with a layout key at tt_1v80_27C, where the drawn divider divides. The spacing bench of signoff/qdiv.toml divides at ss_1v71_125C (12.00 ps without mismatch, commit 4843e79), but its stand-in clock of 40 ps edges through 560 ohm reaches both rails whatever the load.

## Cause
The drawn clock wire is 5.40 fF on ckp and 6.05 fF on ckn (commit 4843e79), above the drawn wire budget of 4 fF. Into that load vco_buf's clocks do not reach the rails at ss_1v71_125C, as with the wire budget on the schematic (doc/notes/div-wire-budget-slow-corner.md). That note gives the mechanism: the NMOS clock devices never quite turn off, and Z crosses the next stage's threshold too late to hold the count. The extracted divider's inner nodes were not read here.

## Fix
None yet. The divider needs a clock buffer that brings each clock within about 0.1 V of both rails at ss_1v71_125C into the drawn clock load, or a layout whose clock wire is within its budget. The pending rows layout and qdiv_wire_in_ip hold it open, and the IP's benches keep the schematic divider.
