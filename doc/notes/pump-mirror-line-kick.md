# Mirror gates moved during a long one-sided pulse

## Seen
In the first pulsed current runs the dn current at vtune 1.1 V fell from 199 uA to 176 uA at tt within a few nanoseconds of a one-sided pulse, and icp_ref and the nmos mirror gate drifted by up to 90 mV.

## Cause
With a 40 uA buffer on a 1.9 pF dummy node, a one-sided pulse let the dummy run towards a rail. The wide cascodes then left saturation, and their edges coupled into the undecoupled mirror lines, which recover through the 20 uA reference in several nanoseconds.

## Fix
Each of the four mirror lines carries 2 pF of MIM to its own rail. The buffer tail is now 100 uA and the dummy carries 10 pF, so a one-sided pulse moves the dummy by about 10 mV a nanosecond. The currents in a 3 ns pulse now match the DC sweep.
