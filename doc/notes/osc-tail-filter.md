# Tail filter loses to the shorted coil at the same tail code

## Seen
Every figure below is the noise bench's estimate of the free-running phase noise at 1 MHz (from .noise at the bias points and the impulse sensitivity), run at tt_1v80_27C on the schematic, with the tail as designed and with the tail coil shorted at the same tail code. A negative gain means the shorted coil is quieter.

| attempt | tail | bottom | middle | top |
|---|---|---|---|---|
| 1 | 1.5 nH, 31 Ohm in series with the 167 to 630 Ohm switched resistor, no bypass (v0.1) | -0.94 dB | -1.18 dB | -0.68 dB |
| 2 | 1.5 nH, 19 Ohm, then 12 Ohm to a 5.1 pF bypass, legs below it (loop Q near 3) | not run | -2.3 dB (band 7, code 5) | not run |
| 3 | 1.5 nH, 9.4 Ohm, then 30 Ohm to a 5.1 pF bypass, legs below it (loop Q near 2.4) | -1.30 dB | -1.31 dB | -1.00 dB |
| 4 | 3.5 nH, 22 Ohm, to 115 fF at the coil's bottom, with the switched resistor from that node (the code sets the loop's Q) | -1.53 dB | -1.24 dB | -1.00 dB |

The bottom is band 15 at vtune 0.40 V, the middle band 6 at 0.85 V and the top band 0 at 1.30 V, all at tail code 5. Attempt 1 was run again with the present varactors, and its first run with the earlier varactors gave -1.0 dB in the middle. In attempts 2 and 3 the common source carries about 100 mV at 2 f0, so the coil does resonate with the common-source capacitance.

The noise bench's own run at tt_1v80_27C on the blocks of attempt 3, at the trimmed code 5, gave -121.9 dBc/Hz as designed and -123.1 dBc/Hz with the coil shorted at the bottom of the range (-1.2 dB).

## Cause
With the coil shorted, whatever capacitance sits at the coil's bottom lands on the common source. The pair then draws its current in pulses at the crests (toward class C), and the tank swings more at the same code. The tank coil's own loss makes up 70 to 80 % of L(1 MHz) in every case, so the swing decides the comparison. In transient runs at tt, band 6, code 5, every tail that is a high impedance at 2 f0 gave 0.78 to 0.92 of the shorted tail's swing (series legs of 0 to 100 Ohm), and even 115 fF at the coil's bottom (attempt 4) gave 0.83. The shorted coil also removes the coil's series resistance, which adds 4 to 10 % of current.

A coil can only resonate with the common-source capacitance if its bottom node is a low impedance at 2 f0, and shorting the coil moves that low impedance onto the common source. At the same tail code the comparison therefore favours the shorted coil whenever the tank's own loss sets the phase noise, whatever the coil, bypass or series leg.

A larger coil with a large series resistance (3 to 4 nH and 60 to 150 Ohm) was not built. It needs a common-source capacitance near 70 fF to resonate at 2 f0, and the pair's own gate and junction capacitance with its p-well is already about twice that.

## Fix
None meets the 1 dB row. The v0.1 tail scores about 0.1 dB better on the least of the three gains and is 0.3 to 1.1 dB quieter as designed, but with the present varactors it fails the band-choice budget at ss_1v71_125C (spare -7.8 MHz, drift -52.7 MHz from -40 to 125 C). The tail of attempt 3 is kept. It is a working second-harmonic filter, the switched legs still set the current, and it holds every row of the VCO bench at every corner (drift -39.3 MHz and spare 9.0 MHz at ss). The row tail_filter stands on the pending list with these attempts.
