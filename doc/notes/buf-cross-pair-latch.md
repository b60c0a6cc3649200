# Cross-coupled inverter pairs latched the clock buffer when slow and cold

## Seen
The first differential vco_buf had one self-biased inverter stage after the tank coupling, four more DC-coupled inverter stages of nfet_01v8_lvt and pfet_01v8_lvt, a predriver and the output stage, with a cross-coupled inverter pair between the P and N nodes of every stage at a quarter of the stage's width. At ss_1v71_m40C, driven with 0.3 V a side at 5.0 GHz through 50 ohm and loaded with 13 fF a clock (scratch deck of the buffer alone, not committed), the second stage held p2 at 0 V and n2 at 1.71 V, and neither clock moved. At tt_1v80_27C the same netlist ran with ckp 39 % high.

## Cause
A DC-coupled stage with a cross pair is a latch. Its input must supply more current than the pair holds, and stage 1 gave only 0.9 V peak to peak when slow and cold, so the second stage latched and stayed. The DC chain also carried the trip-point offsets from stage to stage, because the header and footer that open the pairs in power-down sit on one side only of each pair.

## Fix
Cross pairs at a seventh of the stage, with a switch on both sides of each pair, stopped the latching but left the gain of each inverter stage near 1.7 at 5.68 GHz when slow and cold (see *Low-Vt PMOS stages too slow at ss and 125 C*). Cross pairs that do not latch at small swing need a gain stage of their own, as in the current-mode pairs of *Current-mode front end for the clock buffer*. Neither version was kept.
