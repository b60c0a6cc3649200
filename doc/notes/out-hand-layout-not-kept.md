# Output gate hand layout: not kept

A hand-placed layout of outgate was drawn on a side branch: four identical phase rows, the two flop rows with the static logic between them, and the reference side at the top. It passed DRC and LVS and cut the wire on the four phases from 36 to 42 fF to 23.5 to 25.1 fF. It was not kept, for two reasons.

- The script holds every coordinate as a literal, but its met2 track and met3 riser tables were packed by a first-fit script that was not committed. Track choice by search is what the layout scripts must not contain, and a generated table must come with its generator.
- The row got worse. On the extracted gate at the v0.2 sizes the pulse bench failed at a switch not taken 2 ns after gate_en, with narrowest pulses of 71.5, 20.8 and 18.4 ps at tt_1v80_27C, ss_1v71_125C and ff_1v89_m40C, against 133.8, 86.5 and 168.3 ps for the row-module layout (signoff run of signoff/outgate.toml on the side branch). The flop nodes still carried 5.3 to 6.5 fF, and the first synchroniser's output (pll_sync1) 27.8 fF.

Two sizings were tried on that layout. Flop master and slave paths at 1.5 um with stronger output stages still failed at tt and ss. Every flop clock input at 2.92 um with the flops on I, Qb and I met tt (195.7 ps) but gave 168.4 ps and a close not taken at ss_1v71_125C, and moved the IP's I/Q spacing to 4.87 ps at tt on the schematic gate.

## Cause
The row and channel scheme still runs each flop net with NMOS and PMOS pins over two met2 tracks and a met3 riser. The first synchroniser's keeper is fed from its output, whose wire its 1 um output device cannot turn over within the 200 ps clock-high half, so the keeper restores the old state.

## Fix
Not done. The gate needs a flop cell drawn by hand with its NMOS and PMOS on shared poly lines and its inner nets on li1 and met1 inside the cell, and the first synchroniser placed beside the two flops that it feeds. Until then the committed gate layout is still the row module's (layout/outgate.py with layout/sky130.py).
