# The pump's late flag can power up set

## Seen
At ff_1v89_m40C the model bench's detector run found late high from the first time point and never rising during a 3 ns UP pulse, so the pulse timer could not be fitted. At tt and ss the flag started low.

## Cause
The flag's latch has no reset, and at ff its operating point settles with the flag set. It stays set until late_clr is pulsed, which the sequencer does once each lclk cycle, so the loop itself is not affected.

## Fix
The detector deck pulses late_clr for 1 ns before the first reference edge and then times the flag. The timer reads 1.08 ns at ff_1v89_m40C.
