# Watchdog tripped as it was enabled

Failing case: logic bench around the model at tt_1v80_27C (hand-set model values, before the fit). Each time the sequencer started watching, at the start of the band search and after the divider was realigned following a reference loss, the watchdog raised its hold and dropped lock 60 to 80 ns later with the reference running. The wake-up calibration restarted, and a single 1 us loss caused two realignments.

Cause: the ref/8 toggle changes every two cclk cycles, and the limit is four cycles without a change. When the watchdog leaves reset, its two-stage synchroniser still holds the reset value for two cycles, so the first run without a change reached four.

Fix: the watchdog counts only after it has seen the first change of the toggle. The same sequence in the Icarus testbench logic/tb_sequence.sv shows one realignment a loss.
