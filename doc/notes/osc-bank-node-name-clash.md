# Bank slice node named like a band input

## Seen
The first operating point of the bank put the bias inverter output s0 at 1.45 V, above the 1.2 V rail, and s1 at 0.35 V instead of ground.

## Cause
The generated slice nodes were called a1 and b1 on the two sides of each switch. The node b1 of slice 1 was therefore the band input b1, which tied a switch drain to a logic input.

## Fix
The slice nodes are now sp and sn with the slice number. The next operating point showed s0 at 1.2 V and the on slices at ground.
