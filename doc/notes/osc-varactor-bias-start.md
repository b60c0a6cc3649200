# Varactor taps after a cold start

## Seen
The review of v0.2 (finding V2-10) found that a 300 kHz filter on the old 120 kOhm ladder would need about 148 pF of tap capacitance, which settles with a 1.9 us time constant and leaves the taps 190 to 445 mV low when the band search starts. The fitted model cannot show this, because it is fitted at DC.

## Run
The varbias_start deck (`signoff sim studies/varbias.toml varbias_start --corner tt_1v80_27C`, schematic) ramps both supply pins from 0 to 1.8 V in 100 ns through the package. Reset is taken as released the moment vdda is up, which is the worst case for the taps. The tail code stays 0 for the 0.51 us bias step, with band 8 and vtune preset to 0.85 V, and then steps to the trimmed code 6 with a kick. The settled values come from an operating point with the supplies held at 1.8 V. The deck was run on the blocks of commit b980159, where piece 5 sat on tap 22, and of commit f296a38, where it sits on tap 23 and the ladder has no switch at its foot.

| figure | commit b980159 | commit f296a38 |
|---|---|---|
| last time any tap is 2 mV or more from its settled value, after vdda is up | 72.4 ns | 72.9 ns |
| largest tap error at the end of the bias step | 0.003 mV | 0.004 mV |
| piece 5's tap with the tank running, against its idle value | -0.7 mV | -0.7 mV |
| gate means of pieces 1 and 5, 40 to 60 ns after the tail step against 90 to 110 ns after it | 0.08 and 0.07 mV | -1.24 and -1.09 mV |
| vbank at the end of the bias step, against its settled value | -30.8 mV | -30.8 mV |

## Cause
The new ladder is 2.1 kOhm with 1 pF on each used tap, and the gate resistors are 2.1 to 6.4 kOhm on about 0.5 pF of gate. Every time constant of the network is a few nanoseconds, so the taps follow vdda, and what is left after 73 ns is the package's own settling.

## Fix
None is needed for the taps. rst_n can be released as soon as vdda is up, and the taps are within 2 mV well before the first band count, which comes after the 0.51 us bias step, the ramp and the trim. The model bench's lock time therefore needs no extra start-up time for the taps.

Note that vbank, which the bias block divides from vdda onto 10 pF, is still 30.8 mV low at the end of the bias step in the same run. It is outside the varactor network and was left as it is.
