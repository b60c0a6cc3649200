# ngspice crash on a floating node with an initial condition

## Seen
The first closed loop on behavioural stand-ins ended with a segmentation fault before the operating point, with an empty log.

## Cause
The stand-in oscillator left its ipk_ref port unconnected, and the bias stand-in sank 10 uA out of it. ngspice 45 crashes instead of reporting a singular matrix when such a node meets an `.ic` line. Removing either the current source or the `.ic` line let the deck run, which is how the node was found.

## Fix
Every port of a stand-in is tied to something with a DC path (100 kOhm from ipk_ref to vdda in the oscillator stand-in). A crash with an empty log now points first at an undriven port.
