# The noise budget dropped every MOSFET

The budget kept only the noise vectors whose names began with `onoise_`. ngspice 45 names a resistor's contribution `onoise_r.<instance>`, with parts `_thermal` and `_1overf`, but a MOSFET's `onoise.m.<instance>`, with a dot, and parts such as `.id` and `.1overf`. Every transistor of the oscillator therefore fell out of the budget, and the pair, the tail switches and the bank switches were never counted. The test fixture had been written by hand with underscores, so the tests passed. Because only resistors were left, every free-running figure fell off by exactly 20 dB a decade.

The reader now takes both forms and fails unless the devices' squares add up to onoise_spectrum squared within 1 % at every frequency, in every noise plot of every bias point. The fixture tests/cases/noise_plot.raw is a real ngspice 45 output of a kit nfet and a kit resistor, written by tests/cases/noise_plot.sp, and a test shows the reader failing on the same plot with the MOSFET taken out.

In the middle of the range at tt_1v80_27C (noise bench, schematic) the tank path read -121.15 dBc/Hz at 1 MHz with resistors alone (commit dc48f52) and reads -117.60 with every device (commit e133a5b, same blocks). The pair is the largest source on that path.
