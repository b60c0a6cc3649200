# Small loop of the pump testbench settled slowly or not at all

## Seen
The first small-loop runs reported an offset near 1 ps at every vtune, and a leak of 0.2 uA added to vtune did not move it. C1 was still drifting at the end of the run.

## Cause
The stand-in delayed fb as vtune rose, which is positive feedback, and its gain of 20 ps/V made the loop so weak that the phase only followed the proportional part of vtune. The reading was not the static offset.

## Fix
The stand-in now advances fb by 30 ns for each volt on C1, as an oscillator would, which removes about a quarter of the phase error each cycle. The detector is held in reset for the first 0.5 ns so that the run starts without a stray pulse.
