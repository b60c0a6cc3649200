# vco_buf output lifted over its rail at the fast corner

## Seen
The vco bench at ff_1v89_m40C gave a largest gate-oxide voltage of 2.038 V against the limit of 1.95 V, on the power-down clamp of the vco_buf output (gate at 0, drain on the clock). The clock rose 0.12 V over vddd at the top of each swing. The divider check deck gave the same overshoot on ckp.

## Cause
The output inverter was driven by one predriver node, so its PMOS was still turning off as the output reached the rail, and its channel charge went to the output. With only the qdiv clock input as load there is little capacitance to absorb it.

## Fix
The predriver drain is split by a 730 ohm resistor into one node for each output device, so that the device that turns on does so about 6 ps before the other one is off, and an 800 ohm resistor in series with the output filters what is left of the kick with the 13 fF of qdiv clock input. The output devices were widened (5.6/9.6 um) to keep the edge rate. The vco bench now loads ckp and ckn with 13 fF, the qdiv clock input as measured by charge per edge in the divider check deck, in place of the 5 fF it had before.

Divider check deck (`signoff sim signoff/fujclk.toml divider_check`, schematic): ckp peaks at 1.937 V with 1.89 V supply at ff_1v89_m40C, 1.808 V at tt_1v80_27C.
