# Design variants sharing one supply disturbed each other

## Seen
Several buffer variants simulated in one deck, all fed from one package model, gave the same design 49.7, 50.3 and 53.1 % duty at the slow corner and 0.15 V, depending on which other variants were present.

## Cause
The variants share the package inductance, and the supply ripple near the package resonance moves the bias of the small-signal stages, which settle only within about a nanosecond.

## Fix
Every reported duty cycle comes from a deck with a single pair of buffers. Note that the buffer at small swing is sensitive to supply ripple, so its duty cycle in the full chip depends on the decoupling of vddd.
