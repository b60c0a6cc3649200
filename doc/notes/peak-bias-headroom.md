# Peak detector headroom at ss and -40 C

## Seen
The first operating-point check at ss, 1.71 V and -40 C put the common source of both comparators at 0.13 V, below the saturation voltage of the 10 uA tails. The regular-Vt pfet diode on ipk_ref also sat at 1.26 V below vdda at the typical corner and left the bias block's sink only 0.3 V at ss and -40 C.

## Cause
The rectifier gates were biased at 0.44 of vdda (0.8 V), and the reference device needs about 0.9 V of gate-source voltage when slow and cold. The pfet_01v8 threshold is close to 1 V at low current.

## Fix
The gate bias was raised to 0.64 of vdda (about 1.16 V), which keeps the common source at 0.27 V or more (operating point at ss, 1.71 V, -40 C with no swing) and the rectifier drains in saturation at the crest. The ipk_ref diode and its copies are pfet_01v8_lvt, so ipk_ref sits near 1 V (0.79 V at ss, 1.71 V, -40 C).
