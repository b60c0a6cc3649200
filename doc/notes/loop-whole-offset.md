# Whole transistor loop settles to a growing offset (open)

## Seen
The bench loop_whole at tt_1v80_27C, run once here on 2026-12-20 (the whole transistor deck with the KLU solver, before whole decks moved to Sparse 1.3; 5088 s of CPU for 0.92 us), started 332 ps from lock, came within 35 ps after 0.27 us, and then drifted away again: 54.6 ps at 0.91 us, with vtune falling from 0.864 to 0.856 V and the drift slowing. It never came within 20 ps. The loop bench's settling run at the same corner, with the fitted oscillator and dividers around the same transistor detector, pump, filter and bias, settles to 7.6 ps and gives a phase error of 8.4 ps over its last ten cycles. The ten transistor cycles of the loop bench show the same trend as loop_whole: 42 to 65 ps, rising.

## What was checked
- The oscillator with its dividers at fixed vtune (the loop bench's preset deck at tt, run for 1 us): 4.99962 GHz in the first 0.1 us, then 4.99935 to 4.99936 GHz from 0.2 to 1 us, so it does not drift by the 2.2 MHz that the fall of vtune in loop_whole corrects. The bank rail, the varactor gate bias and the tail node hold within 1 mV.
- In that deck vtune sits within 0.05 mV of its source through 1 kOhm, so the oscillator draws under 50 nA from vtune.

- The loop bench's ten transistor cycles at tt run again with 100 pF of decoupling on each supply in place of 5 pF, and again with vdda ideal (no package): the error rose from 40.7 to 58.2 ps and from 39.7 to 55.6 ps, against 42.2 to 65.1 ps as built. The supply moves the trend by up to 10 ps in ten cycles, but ten cycles are dominated by the start and do not show the final offset, so this neither confirms nor rules out the supply.

## Reading
A phase error that grows towards a constant with about the filter zero's time constant is what a type-II pump loop shows for a steady current on vtune: 55 ps of 6.4 ns at 200 uA is about 1.7 uA, or a pump mismatch near 0.9 %. The pump check deck gives 1.0 ps of static offset at typical with clean supplies, and the settling run also has clean supplies. In the whole deck the pump shares vdda with the oscillator's 4.4 mA through 0.5 nH and 5 pF of decoupling, and vssa with its tail; supply and ground ripple rectified in the pump's mirrors is the first suspect, the coupling of the tank or the dividers into the filter the second.

## Cause
The second review traced the offset to fb's edge: div16 drove fb with a 10 to 90 % rise of 429 ps, so the detector's flip-flop clocked on fb well after the pins' crossing, and the loop locked the detector's inner edges rather than the pins' (doc/notes/loop-fitted-fb-edge.md).

## Status
Closed. div16 now drives fb through its own buffer. The bench loop_whole at tt_1v80_27C, run once on 2026-12-21 on the blocks of commit 0dc4dff (7719 s of CPU for 0.8 us with Sparse 1.3), started 349 ps from lock, came within 20 ps after 0.47 us and held at most 5.1 ps over its last ten reference cycles, with fb's edge at 65 ps at the detector.
