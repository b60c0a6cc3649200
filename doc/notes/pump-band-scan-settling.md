# Band scan of the pfdcp bench reads low

## Seen
At tt_1v80_27C the pfdcp bench's band scan, which steps the band code every 3 ns at 0.85 V, read band 5 at 5.016 GHz, while the same band held from the start of a run read 5.033 GHz at 0.85 V. The scan picked band 5 where the loop bench's static presets pick band 6, so the lock point moved to 0.71 V and the gain was measured there.

## Cause
The bank and its bias nodes have not settled within a step of the scan. A copy of the filter's C2 on the tuning pin, as in the top, did not change the reading.

## Fix
The bench keeps the single scan, reads the chosen band again while it is held (the run that measures the gain), moves every scanned band by the difference, and measures the gain again at the nearer band when the choice changes. Stepping the code more slowly would cost about 40 s of CPU for each nanosecond added to the step.

The bench now scans only three bands around the band that its tail scan predicts (pump-pfdcp-cpu.md). The scan then reads the chosen band within 5 MHz of its held value at the three corners, and the held reading still corrects it.
