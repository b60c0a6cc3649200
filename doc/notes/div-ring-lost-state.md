# Ring of sampling flops kept a wrong state

## Seen
A fully symmetric qdiv, in which ap also sampled bn instead of toggling on its own, gave static outputs at the typical corner (5 and 6 GHz) after rst was released while the buffered clocks were still settling.

## Cause
A ring of sampling flops holds whatever pattern it starts with. Runt clock edges at release left all four Z nodes equal, and that pattern circulates for ever.

## Fix
ap keeps its own toggle input, and the complement rail is rebuilt every cycle from stage B, so any state returns to the quadrature pattern within one period. The price is a small timing difference between ap and the other three flops, which sets most of the remaining spacing error.
