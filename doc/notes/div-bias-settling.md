# Duty cycle read before the coupled biases settled

## Seen
Early duty-cycle sweeps measured from 1 ns to 3 ns after the start differed from the same circuits measured after 4 ns by several percent, and a sizing trend chosen from the short runs reversed.

## Cause
Each coupled stage starts from the DC operating point, and its bias moves to the average of its own output with a time constant of about 1.3 ns (28 kohm against roughly 45 fF). Four such stages in a row need several nanoseconds.

## Fix
Every duty measurement starts after the biases have settled: 4 ns in the sizing runs and 6 ns in the testbench. Note that a short run started from the operating point (for example a mismatch sample) sees the buffer duty cycle still moving in its first few nanoseconds.
