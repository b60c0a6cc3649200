# Preset switch leaked onto vtune at ff and 125 C

## Seen
The hold run at ff, 1.71 V and 125 C (a crossing, outside CI) showed 12 mV of droop in 1 us, against under 0.3 mV at the three CI corners.

## Cause
The pmos that connects the preset divider to vdda was 16 um at L = 0.15 um. Off, it leaked 270 nA through the upper divider resistor into vtune.

## Fix
The switch is now 32 um at L = 0.35 um. Its leakage at that crossing is 7 pA, the whole vtune node leaks 0.13 nA, and the droop is 0.006 mV in 1 us.
