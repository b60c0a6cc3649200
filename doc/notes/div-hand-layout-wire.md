# Divider hand layout: wire above its budget (open)

## Seen
qdiv is now drawn by hand, four slices in ring order between two dummy slices, with the buffer row below the core. It passes DRC and LVS, and every seed of the spacing bench divides at 5.0 GHz, but the drawn wire budget is not met. You can read the wire with `signoff extract signoff/qdiv.toml qdiv`, and the spacing bench prints it at the end of its log.

| Layout (this branch) | Z, fF | Y, fF | t, fF | u, fF | ckp, ckn, fF | spacing at tt_1v80_27C, nominal, ps |
|---|---|---|---|---|---|---|
| budget | 2.5 | 2.5 | 2.5 | 3 | 4, 4 | 3 |
| first: trunks in the N to P gap over all slices, t pad in the buffer gap, cross pair at the row end | 4.59 to 4.83 | 2.05 to 2.13 | 1.97 to 2.02 | 6.99 to 8.03 | 10.04, 9.73 | 8.00 |
| second: gap narrowed to 2.15 µm, trunks over the PMOS, t pad at the rail, cross pair in the u strip | 3.21 to 3.43 | 1.62 to 1.69 | 1.83 to 1.95 | 5.54 to 5.78 | 5.43, 6.06 | 6.93 |
| kept: as the second, with a dummy slice at each end | 3.20 to 3.43 | 1.62 to 1.66 | 1.86 to 1.95 | 5.54 to 5.76 | 5.40, 6.05 | 6.66 |

The layouts are commits d6117e7, 75a9f5d and 4843e79 of this branch. The four phases agree within 0.23 fF on Z, 0.04 fF on Y, 0.09 fF on t and 0.22 fF on u in the kept layout. The X node exists on the I rail alone (1.81 fF). With the kept layout the spacing bench reads 2.19 to 10.20 ps over its 20 samples at tt_1v80_27C (signoff run), and 12.00 and 4.78 ps without mismatch at ss_1v71_125C and ff_1v89_m40C.

Scratch runs of the spacing bench's deck at tt_1v80_27C (nominal, second layout) tell the two drawn blocks apart:

| qdiv | outgate | spacing error, ps |
|---|---|---|
| schematic | schematic | 0.65 |
| extracted | schematic | 0.86 |
| schematic | extracted | 5.04 |
| extracted | extracted | 6.93 |

## Cause
Each Z node must cross the 2.15 µm gap between the NMOS and PMOS twice (the Z stack and the reset pair), run to the next slice's sampling gate and drop 2.3 µm to the t gate in the buffer row, which is about 12 µm of li and 6 µm of poly over field. Each u node runs two slices, 12.9 µm of met2, to its partner in the cross pair, because I and Ib (and Q and Qb) are two slices apart in ring order. The trunks lie over the nwell, which adds about 1 fF of coupling to vddd on each clock.

The spacing is set by the drawn output gate. It loads the four phases unequally, and with its schematic the extracted divider stays within 0.21 ps of the schematic divider.

## Fix
Not found yet. The drawn wire budget stays open with the figures above. Placing the reset devices in the Z stacks' own strips, so that Z crosses the gap once, is the next step for Z. The u budget is unlikely to close while the cross pairs span two slices.
