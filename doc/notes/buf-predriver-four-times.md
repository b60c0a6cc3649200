# Fourfold predriver broke division at ss and 125 C

## Seen
With the predriver NMOS at 8 um (four times its 2 um) and its PMOS at 12 um, the second CMOS pair doubled and its coupling capacitors scaled with them, the divider bench at ss_1v71_125C stopped at 5.0 GHz with phase i not dividing by two (schematic, this branch, not committed). At tt_1v80_27C the same buffer alone gave ckp 40 to 42 % high.

## Cause
The larger predriver and its coupling load the last CMOS pair, whose regular PMOS is slowest when hot, and the duty cycle then moves by several percent from corner to corner with the predriver's PMOS width.

## Fix
None kept. The predriver stays at 2 um and 4.6 um, as before, and its share of the clock skew remains (the divider bench's clock_skew_ps over mismatch samples).
