# Correction sign read from the filter's start-up drift

## Seen
At tt_1v80_27C the ten transistor cycles ran from 14.3 ps to 8.6 ps, so the loop was correcting, but correction_sign came out -1. vtune, sampled 0.5 ns ahead of each reference edge, rose from 0.7962 V to 0.8001 V over the ten cycles.

## Cause
The closed-loop runs start C2 below C1 by the measured start-up kick. The kick at the lower vtune came out smaller than measured, so C2 was still rising towards C1 with the filter's 12 ns through the ten cycles, and that drift outweighed the pump's steps. vtune also carries a 10 GHz ripple from the tank of up to 20 mV peak to peak at ss_1v71_125C, so single samples can land anywhere in it.

## Fix
The sign is now taken from vtune's step across each detector pulse: the mean over 0.4 ns ending 0.5 ns ahead of the pulse against the mean over 0.4 ns starting 2 ns after the reference edge, less the drift measured between pulses. The window closes late because at ss_1v71_125C the pump acts 0.7 to 1.1 ns after the reference edge. On the saved waves of the tt and ss runs every step then points against the error (-1.3 to -0.1 mV at tt, -1.7 to 0 mV at ss) and the sign is 1 at both.
