# Divider margin over the oscillator's top frequency at the slow corner (open)

## Seen
The divider check deck drives the chain at 1.1 times the highest oscillator frequency of each corner. At ss_1v71_125C, 5.66 GHz, the Ib and Qb phases stop toggling (Ib reaches only 0.68 V) and the A-to-B ratio reads 2.3. At 5.0 GHz the same corner gives clean phases and an A-to-B ratio of 0.95.

## Cause
The stage-B flops of qdiv sit near their toggle limit at ss and 125 C. The oscillator's own top frequency at ss is 5.14 GHz, so the divider follows every band the oscillator can reach, but with under 10 % margin.

## Status
Open. The divider bench of v0.2 (bench_qdiv in signoff/pending) is the place to measure the toggle limit by a frequency sweep and to widen stage B if the margin stays under 10 %.
