# Dividers held in reset until the ramp

Failing case: first run of the logic bench around the model at tt_1v80_27C (hand-set model values). Every count window of the band search was void, the tail stepped up to code 7 and calibration failed at 4.9 us with the oscillator running.

Cause: the bench starts the transient without an operating point, and the model's divider state starts at rest. cclk sat at half the supply until the first divider reset, so the counter never saw an edge and cclk never echoed the window. In silicon the dividers would also start in an unknown state.

Fix: the sequencer holds div_rst from reset through the bias step and releases it as the tail ramp starts, and again on every restart of the calibration. cclk is not needed before the oscillator runs.
