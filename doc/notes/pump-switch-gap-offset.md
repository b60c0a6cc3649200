# Static offset from a gap between the steering switches

## Seen
With the pump closed in a small loop at ss_1v71_125C, the phase settled 80 ps away from zero, although the up and dn currents matched within 1.2 %. Driving the pump with aligned pulses and vtune forced to 0.85 V showed 13 fC more dn charge than up charge in every cycle.

## Cause
The dummy switch of each side opened before its vtune switch conducted. For about 75 ps the output node floated and the source pulled it away (the dn node fell from 0.70 V to 0.42 V). The vtune switch then refilled the node from the filter. The nmos switch conducts only when its gate is near the top of the swing and the pmos switch only near the bottom, so a logic-level handover leaves a gap on both sides, and the two gaps were not equal.

## Fix
Each dummy switch is now gated by its own vtune switch gate (a NOR on the up side, a NAND on the dn side), with the thresholds of those gates skewed towards the conduction threshold of the switch they watch. The pull-up width of the dn vtune driver balances the remaining up and dn charge. The offset in the small loop is now 1.1 to 2.2 ps at the three corners. Transmission gates on both sides and low-threshold switches were also tried. Both left 15 to 70 ps, because the transmission gates have a wider dead zone at mid-rail and the low-threshold pmos needs L = 0.35 um.
