# Fitted settling run hid the slow feedback edge

## Seen
The whole transistor loop drifted to 55 ps from lock at tt_1v80_27C, while the loop bench's settling run, with the fitted oscillator and dividers around the same detector and pump, settled to 8.4 ps. The fitted fb rose in about 45 ps. The transistor div16 drove fb with a 10 to 90 % edge of 428 ps (whole deck, tt_1v80_27C, before div16 had its fb buffer), so the detector's flip-flop clocked on fb well after the pins' 0.9 V crossing.

## Fix
The fitted oscillator's fb now rises in the edge measured on the transistor fb in the same bench run, passed to model/osc_div.spice as the deck parameter fb_edge. With the 428 ps edge, the settling run at tt_1v80_27C reproduced the drift: it started 356.9 ps from lock, came to 19 ps after 0.27 us and then rose to 46.3 ps at 0.92 us (217 s of CPU). The edge itself is fixed in div16, which now drives fb through a buffer, and the loop bench holds it with the project row fb_edge (at most 100 ps at every corner), measured at the detector's input over the ten transistor cycles.
