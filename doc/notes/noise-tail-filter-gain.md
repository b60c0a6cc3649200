# The tail coil costs phase noise instead of gaining it

The noise bench compares the free-running oscillator with the tail as designed and with the tail coil shorted at the same tail code, at the bottom (band 15, 0.40 V), middle (lock band at 5.0 GHz) and top (band 0, 1.30 V) of the range. Every figure below is the bench's estimate of L(1 MHz) on the schematic, every device and every sensed bias node counted, with the 24 x 87 Ohm varactor ladder, at commit e859811 at tt_1v80_27C and at commit 6e6c731, which still had a switch at the ladder's foot, at the other two corners. Each comes from one `signoff sim signoff/fujclk.toml noise --corner CORNER` run. The tt_1v80_27C row is the bench as CI runs it, and the other two corners were run once outside CI. tail_gain_db is the least of the three gains, and a negative gain means the shorted coil is quieter.

| corner | tail code, lock band | bottom, designed / shorted (dBc/Hz) | middle | top | tail_gain_db | CPU |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 7, band 5 | -116.88 / -118.29 | -116.69 / -117.59 | -113.87 / -114.50 | -1.41 | 428 s |
| ss_1v71_125C | 7, band 0 | -112.31 / -113.73 | -113.17 / -114.49 | -112.83 / -114.08 | -1.42 | 389 s |
| ff_1v89_m40C | 3, band 12 | -117.14 / -119.08 | -117.42 / -118.58 | -114.27 / -114.66 | -1.94 | 353 s to the comparison, then stopped in the edge run |

The CPU was measured while other simulations kept the machine loaded (load average 9 to 14). At ff_1v89_m40C the edge run that follows the comparison stalled and was stopped, which does not touch the figures above (doc/notes/noise-chain-fast-corner.md).

The coil costs 0.4 to 1.9 dB at every point of every corner. With the coil shorted the tank swings 15 to 21 % more at the same code (417 mV a side as designed and 492 mV shorted at the bottom at typical), and the pair, the coils and the varactor bias all lose noise with the larger swing. The cause, the four tails tried and what was not run are in doc/notes/osc-tail-filter.md. The row tail_filter stays open.
