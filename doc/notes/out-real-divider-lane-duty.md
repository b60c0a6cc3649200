# Lane pulses on the real dividers at the slow corner

## Seen
With vco_buf and qdiv on transistors in place of the stand-in phases, the gate bench at ss_1v71_125C first failed outright (clk_qb0 did not run at 2.5 GHz in the power deck), and once that was mended it gave a narrowest lane pulse of 171.2 ps against the limit of 180 ps, with every lane 45 % high. Typical gave 188.4 ps and ff_1v89_m40C about 196 ps.

## Cause
Two things. The bench started the tank drive and released the dividers at the deck's start, and at ss the buffers' self-bias and the phases' duty took about 4 ns to settle, so the first measured nanoseconds held lanes 30 % high. In steady state the gate and the lane buffer together shrink the high pulse at every corner (phases at the qdiv outputs are 49 % high at ss, oi 46.8 %, the lanes 45.5 %), by 4.8 % at ss, 1.5 % at tt and 0.2 % at ff, and the first high pulse after the gate opens is another 10 ps narrower at ss.

## Fix
The gate bench now runs the tank drive and the real dividers 6 ns before each deck's own time zero, with the gate in power-down, and cuts that warm-up from the table. The lane buffer's output NMOS went from 3.2 to 2.6 um, found by a sweep of the power deck over the three corners (2.6, 2.8 and 3.2 um, and a narrower first-stage PMOS, which moved ss twice as far as ff). Gate bench (`signoff sim signoff/fujclk.toml gate`, schematic with the real vco_buf and qdiv): narrowest lane pulse 184.8 ps at ss_1v71_125C, 188.4 ps at tt_1v80_27C and 188.7 ps at ff_1v89_m40C; the lanes are now 51 to 52 % high at tt and ff.
