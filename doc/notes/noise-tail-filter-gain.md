# The tail coil costs phase noise instead of gaining it

The noise bench at tt_1v80_27C (schematic, blocks as in the tree at 05:38 on 2026-12-21, trimmed tail code 5) gives a free-running L(1 MHz) of -121.9 dBc/Hz at the bottom of the range (band 15, 0.40 V) with the tail as designed and -123.1 dBc/Hz with the tail coil shorted at the same code, and -121.2 against -122.4 dBc/Hz in the middle (band 5, 0.808 V). At ff_1v89_m40C (tail code 2) the coil costs 1.1 to 1.6 dB at all three points. These are estimates from .noise at the bias points and the impulse sensitivity. The tank coil's series loss is 60 to 80 % of the noise in every case and the tail resistor 10 to 25 %. With the coil shorted the tank swings more at the same code (390 mV a side as designed, 464 mV shorted, at the bottom), and because the tank's own loss sets most of the noise, the larger swing wins. The cause and the four tails tried are in doc/notes/osc-tail-filter.md. The row tail_filter stays open.
