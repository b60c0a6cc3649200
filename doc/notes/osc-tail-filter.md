# Tail filter loses to the shorted coil at the same tail code

## Seen
The noise bench compares the free-running oscillator with the tail as designed and with the tail coil shorted at the same tail code, at the bottom (band 15, 0.40 V), middle (the lock band at 5.0 GHz) and top (band 0, 1.30 V) of the range. A negative gain means the shorted coil is quieter. Four tails were tried, each judged at tt_1v80_27C on a budget that counted only the resistors' noise into the tank and the tail node.

| attempt | tail | bottom | middle | top |
|---|---|---|---|---|
| 1 | 1.5 nH, 31 Ohm in series with the 167 to 630 Ohm switched resistor, no bypass (v0.1) | -0.94 dB | -1.18 dB | -0.68 dB |
| 2 | 1.5 nH, 19 Ohm, then 12 Ohm to a 5.1 pF bypass, legs below it (loop Q near 3) | not run | -2.3 dB (band 7, code 5) | not run |
| 3 | 1.5 nH, 9.4 Ohm, then 30 Ohm to a 5.1 pF bypass, legs below it (loop Q near 2.4) | -1.30 dB | -1.31 dB | -1.00 dB |
| 4 | 3.5 nH, 22 Ohm, to 115 fF at the coil's bottom, with the switched resistor from that node (the code sets the loop's Q) | -1.53 dB | -1.24 dB | -1.00 dB |

The tail of attempt 3 is the one built. In attempts 2 and 3 the common source carries about 100 mV at 2 f0, so the coil does resonate with the common-source capacitance.

The comparison was run again on the corrected budget, which counts every device and the noise that reaches the frequency through the varactor gates and the other bias nodes (doc/notes/noise-device-names.md, doc/notes/noise-bias-nodes.md). The table gives the bench's estimate of L(1 MHz) at tt_1v80_27C on the schematic with the quieter varactor bias (commit e859811, tail code 7), split by the path the noise takes.

| point | designed / shorted, in all (dBc/Hz) | through the tank | through the bias nodes | through the tail node | swing a side | gain |
|---|---|---|---|---|---|---|
| bottom | -116.88 / -118.29 | -118.19 / -119.53 | -122.98 / -124.34 | -135.21 / -163.40 | 417 / 492 mV | -1.41 dB |
| middle | -116.69 / -117.59 | -117.68 / -118.79 | -123.82 / -125.15 | -135.88 / -129.37 | 459 / 534 mV | -0.90 dB |
| top | -113.87 / -114.50 | -117.13 / -117.97 | -120.32 / -120.60 | -119.09 / -119.67 | 489 / 562 mV | -0.63 dB |

With the earlier 24 x 5 kOhm varactor ladder, the same corrected budget gave -1.29 dB at tt_1v80_27C and -1.13 dB at ss_1v71_125C (commit e133a5b), and with the quieter ladder -1.50 dB at tt_1v80_27C (commit ab00507) and -1.52 dB once it had its resized varactors and still a switch at its foot (commit 6e6c731). The other corners are in doc/notes/noise-tail-filter-gain.md.

## Cause
The shorted coil puts the bypass on the common source. The pair then draws its current in pulses at the crests, and the tank swings 15 to 18 % more at the same code at typical (15 to 21 % over the three corners). Every path gains from the larger swing. The tank's sensitivity falls with the stored charge (its peak goes from 1.34e12 to 1.14e12 rad/C in the middle), so the pair and the coils lose 0.8 to 1.3 dB together. A varactor averaged over a larger swing is less sensitive to its gate bias, so the bias nodes lose 0.3 to 1.4 dB. The tail node's own path moves either way and stays about 5 dB or more under the total.

The earlier reading, that the tank coil's loss makes up 70 to 80 % of L(1 MHz) and so lets the swing decide, came from the budget without transistors. The pair is now the largest source (43 to 55 % at typical), the tank coil 13 to 24 % and the varactor bias 16 to 21 %. The conclusion stands for a different reason: at the same code, the swing decides every path, not only the coil's.

## What was not run
The comparison holds the tail code. The swing is held at the trim's amp_high and by the oxide limit at the crest, and with the coil in place the common source rises at 2 f0 during each crest, which lowers the gate-to-source peak. A comparison at the same oxide stress, with the designed tail at a higher code than the shorted one, would show whether the coil lets the core swing higher within that limit. It was not run.

## Fix
None meets the 1 dB row. The four attempts stand, the tail of attempt 3 is kept, and the row tail_filter stays on the pending list.
