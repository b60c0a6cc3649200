# Lane gates and oscillator stopped on one edge

Failing case: a recalibration command in lock, or a calibration failure reached with arm high (a second timeout or a failed recount after a loss of lock), cleared arm, and so gate_en, in the same lclk cycle that set tail code 0, div_rst and hold. Power-down already waited four lclk cycles between the two, so that the output gate closes while the clocks still run. Whether runt pulses reach the lanes on those exits was not simulated.

Cause: the gate-off wait belonged to the power-down path alone.

Fix: every stop of the oscillator with arm high goes through the gate-off state, which remembers where it goes next (power-down, a new calibration or calibration failure). A stop with the gates already closed, such as a failure during the band search, goes straight on. The window that the meter sends to the cclk domain and the bypass select that goes to the output gate now come straight from flip-flops, so no decode glitch can cross a clock domain. The logic bench's recalibration case measures 52 ns from gate_en falling to tail code 0 (four lclk cycles are 51.2 ns, the trace has 2 ns steps), and the sequence testbench checks every fall of the tail code to 0 against the last fall of gate_en. The gate bench was not run on a recalibration, so the narrowest lane pulse on that exit is not measured.
