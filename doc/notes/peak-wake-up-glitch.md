# False amp_high pulse on leaving power-down

## Seen
In the testbench runs at ss, 1.71 V (125 C and -40 C) with the first complete netlist, amp_high changed seven times where five edges were expected, and the wake-up delay read 3 to 4 ns against 35 ns at the typical corner. A first version at the typical corner had shown the same pattern (eight edges), with amp_high high for about 1 ns right after pd fell at a 0.50 V swing.

## Cause
With the rail switched off, the gain stage outputs (drive_ok, drive_high) and the sense nodes floated. A low drive node means the amplitude is above the threshold, so a flag could assert the moment pd fell and before the comparator had settled. A first fix pulled the drive nodes up through a pfet gated by the rail, but a short wake-up check at ss showed that the rail stays near 1.5 V through a 30 ns power-down, because nothing discharges it once the bias stops, so that pfet never turned on. The decoupled reference taps also rose more slowly than the rectifier bias, which let the rectifier side win for the first nanoseconds.

## Fix
An nfet on pd holds each sense node at ground in power-down, so the gain pfet holds drive at vdda, and the outputs are plain inverters from drive. Only the gate bias tap keeps its decoupling capacitor, so the reference taps lead on wake-up. The switched rail was removed as well (see the note on the power-down sneak path). A wake-up check with 0.50 V of swing at ss, 1.71 V, 125 C and at ff, 1.89 V, -40 C then showed a single rise of each flag (amp_ok after about 9 ns, amp_high after 27 to 36 ns).
