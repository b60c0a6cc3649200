# Peak detector drew 44 uW in power-down

## Seen
The testbench run with the switched rail and the drive presets read pd_power_uw = 43.8 at the typical corner, where the earlier netlist had read 0.7.

## Cause
In power-down the preset pfet held each drive node at vdda while the clear nfet held sense at ground. The gain pfet, with its gate at 0 V and its source on the dead rail, then conducted backwards from drive into the rail and powered the whole rail through the back door.

## Fix
The rail switch and the presets were removed, and every pfet now sits on vdda. In power-down a pfet on pd_b pulls ipk_ref to vdda and an nfet on pd pulls bias_n to ground, so every mirror, tail and sink is off, while the clear nfet holds sense low and the gain pfet holds drive high. The supply current 29 ns into a power-down fell to 2.9 uA at ss, 1.71 V, 125 C and 0.3 uA at ff, 1.89 V, -40 C in the wake-up check.
