# Enable timing of the drawn output gate (open)

## Seen
The output gate closes and opens each phase through an enable that changes only while that phase is low. The PLL request is taken on Q by the first flop (xpsync1), then on I (xpsync2) and on Q again (xpsync2q), and the enable latches pass it while their phase is low. On the drawn gate (layout/outgate.py, the schematic of v0.2), the row module puts 5 to 8 fF of wire on every inner node of the flops, against 1 to 5 fF of device load in the schematic. The slave node then cannot be charged through the 0.84 um slave gate within the 200 ps clock-high half. The flop fights its keeper for two to four cycles at ss_1v71_125C, and at tt_1v80_27C its clock-to-output grows from 85 ps to 130 to 256 ps. The enables settle 5 to 58 ps before their phase rises, some after it, and the pulse bench finds a close or open that has not taken effect 2 ns after gate_en moved. The steady pulses on the extracted layout are 193 to 196 ps at ss, as on the schematic, so the clock gates and the mux stacks are not the cause.

| Corner | Narrowest pulse before the bench stops (ps), extracted | Where | Schematic, same bench (ps) |
|---|---|---|---|
| tt_1v80_27C | 133.8 | oib, gating | 198.6 |
| ss_1v71_125C | 86.5 | oqb, third bypass switch | 193.4 |
| ff_1v89_m40C | 168.3 | oq, gating | 198.2 |

Doubling every flop device except the keepers was not enough (70.4 ps at ss, a 29 ps runt at tt), because the enable latches and the 0.42 um request driver into 15 fF were left as they were.

## Attempt: the enable chain sized for the wire
The devices below were sized so that every stage settles within its clock half at ss_1v71_125C with the wire, and the flops were clocked so that each enable flop runs 300 ps before the latch that it feeds opens: the first flop on I, the I flop on Qb and the Q flop on I. The dummies moved to Q and Qb, and the reference side kept the v0.2 sizes in subcircuits of its own.

| Device | Before (um) | Now (um) |
|---|---|---|
| outgate_dff mtn, mtp (input gate) | 0.84, 0.84 | 2.0, 3.0 |
| outgate_dff mxna, mxnb (master stack) | 0.84 | 2.5 |
| outgate_dff mxpa, mxpb (master pull-up, clear) | 0.84 | 4.0 |
| outgate_dff stn, stp (slave gate) | 0.84, 0.84 | 2.5, 4.0 |
| outgate_dff son, sop (output) | 1, 2 | 3, 6 |
| outgate_latch tn, tp (pass gate) | 1.2, 1.2 | 2.0, 3.0 |
| outgate_latch on, op (output) | 1.8, 3.6 | 2.4, 4.8 |
| xs2bn, xs2qbn, xeibn, xeqbn (latch input drivers) | 1.4 | 2.2 |
| xs2bp, xs2qbp, xeibp, xeqbp | 2.8 | 4.4 |
| clock dummies, NMOS and PMOS of one clock input | 1.26, 1.26 on I | 2.92, 3.42 on Qb |
| clock dummies, NMOS and PMOS of one inverted clock input | 1.26, 1.26 on Ib | 2.42, 4.42 on Q |
| xpreqna to xpreqnc, xpreqpa to xpreqpc (request NAND) | 0.64, 0.42 | 2.0, 1.26 |
| xpreqbn, xpreqbp (request inverter) | 0.42, 0.84 | 2.0, 4.0 |
| xpclrna, xpclrnb, xpclrpa, xpclrpb (clear) | 0.6, 1.5 | 1.0, 2.5 |
| xpiep0 to xpiep3 (pll_idle_en NOR, PMOS) | 1.0 | 2.5 |
| xpiapa to xpiapc (pll_idle_sync NOR, PMOS) | 1.0 | 2.0 |
| xripa to xripc (ref_idle NOR, PMOS) | 1.0 | 3.0 |
| xrreqna to xrreqnc, xrreqpa to xrreqpc (reference request NAND) | 0.84, 0.42 | 1.5, 0.84 |
| xrreqbn, xrreqbp (reference request inverter) | 0.42, 0.84 | 1.0, 2.0 |
| xcrbn, xcrbp (ref_buf) | 0.8, 2.0 | 1.2, 3.0 |

With these sizes the pulse row held on the extracted layout (`signoff run signoff/outgate.toml`, SIGNOFF PASS, 5936.6 um2): 195.1, 181.7 and 189.3 ps at tt_1v80_27C, ss_1v71_125C and ff_1v89_m40C. The stage timing at ss_1v71_125C, from the pulse deck on the extracted netlist with the inner nodes saved:

| Stage | Now (ps) |
|---|---|
| Flop clock to output, input settled before the clock | 110 to 177 |
| Flop clock to output, input within 10 ps of the clock | 202 to 288 |
| I and Q enables, after their latch opens | 133 to 174 |
| Ib and Qb enables, after their latch opens | 139 to 197 |

The attempt was not kept, because the flops' larger clock inputs load the four phases unequally. I and Qb carried flop clock inputs and Ib and Q inverted clock inputs, whose widths differ because the slave PMOS is the widest clock device, and the dummies copy only the gates. The divider bench of the IP, with the resized gate as its schematic, then read iq_error_ps of 5.22, 6.15 and 3.63 ps at tt_1v80_27C, ss_1v71_125C and ff_1v89_m40C, against the row iq_corners of at most 3 ps, which v0.2 meets (0.84 ps at tt). With the extracted gate in the IP's configuration it read 6.31 ps at tt, and the gate bench at ss_1v71_125C found the lanes not yet running 2.5 ns after power-up. The gate bench on the schematic still held (195.8, 182.4 and 196.8 ps at tt, ss and ff), and the power bench read 31.0 mW at tt. These runs were `signoff sim signoff/fujclk.toml gate` and `qdiv --samples 0` at each corner.

The gate is back to its v0.2 schematic, and its drawn layout misses the pulse row as in the first table.

## Fix
Not done yet. Each phase must see the same devices, not only the same gate area: one identical flop or latch clock input on each of I, Q, Ib and Qb (dummy flops where a phase has none), or a local clock buffer on each flop with the timing recovered elsewhere. The enable chain must then be sized for the wire as above, and the layout made compact enough that the flop nodes carry less wire (the note on the divider's wire load gives the row module's limits).
