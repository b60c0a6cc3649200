# Varactors in a vtune well lose Kvco at the top of the window

## Seen
A sweep of the typical corner with every varactor piece in a p-well on vtune and its gate at 1.55 V gave positive Kvco only while vtune stayed below about 1.5 V. Above that the slope turned negative and reached -216 MHz/V at 1.95 V. A set of pieces on lower taps, needed for the bottom of the window, would therefore pull against the others at the top of it.

## Cause
With the body on vtune, a gate that swings below vtune accumulates holes and its capacitance rises again as vtune rises. The low-biased pieces therefore pull against the others at the top of the window. Moving all biases up is limited by the oxide, since the gate reaches bias plus swing.

## Fix
The pieces that tune the low end keep a grounded body, which cannot accumulate at these gate voltages and stays inside the oxide limit at a low bias. The pieces that tune the high end sit in the vtune well on high taps. All four are nfet_01v8_lvt, so the high taps can stay at or below 11/12 of vdda.

The pieces were later changed to nfet_01v8, the specification's device, on a 24-unit ladder with a fifth piece in the well (osc-varactor-tap-oxide.md, osc-varactor-cold-kvco-dip.md). The grounded-body split was kept for the same reason.
