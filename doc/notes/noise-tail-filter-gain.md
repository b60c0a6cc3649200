# The tail coil costs phase noise instead of gaining it

The noise bench compares the free-running oscillator with the tail as designed and with the tail coil shorted at the same tail code, at the bottom (band 15, 0.40 V), middle (lock band at 5.0 GHz) and top (band 0, 1.30 V) of the range. Every figure below is the bench's estimate of L(1 MHz) from .noise at the bias points and the impulse sensitivity from 20 kicks, on the schematic, from one `signoff sim ... noise --corner CORNER -j 1` run of the bench at each corner. tail_gain_db is the least of the three gains, and a negative gain means the shorted coil is quieter.

| corner | tail code, lock band | bottom, designed / shorted (dBc/Hz) | middle | top | tail_gain_db | CPU |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 5, band 5 | -121.72 / -122.98 | -121.15 / -122.30 | -120.57 / -121.41 | -1.26 | 487 s |
| ss_1v71_125C | 7, band 0 | -118.28 / -119.42 | -118.85 / -119.98 | -118.84 / -119.84 | -1.14 | 412 s |
| ff_1v89_m40C | 2, band 12 | -121.07 / -122.68 | -120.55 / -122.14 | -119.31 / -120.42 | -1.60 | 404 s |

The CPU was measured while other simulations kept the machine loaded. At ss_1v71_125C the lock band is band 0, so the middle and top points share a band and differ only in vtune (0.844 V and 1.30 V). This was the first run at the slow corner. At ff_1v89_m40C an earlier run of the 8-kick bench gave the same figures within 0.1 dB (-1.64 dB).

The coil costs 0.8 to 1.6 dB at every point of every corner. The tank coil's series loss is 54 to 86 % of the noise in every case and the tail resistor 7 to 25 %. With the coil shorted the tank swings 15 to 24 % more at the same code (390 mV a side as designed and 465 mV shorted at the bottom at typical), and because the tank's own loss sets most of the noise, the larger swing wins. The cause and the four tails tried are in doc/notes/osc-tail-filter.md. The row tail_filter stays open.
