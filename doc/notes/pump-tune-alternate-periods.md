# Oscillator gain of the pfdcp bench moved with its windows

## Seen
The pfdcp bench fits Kvco through three tuning points 0.1 V apart. The same oscillator gave 237.6, 249.3 and 255.8 MHz/V at tt_1v80_27C, and 206.6 and 218.3 MHz/V at ff_1v89_m40C, as the tuning points and their windows moved by a few tens of mV and ns.

## Cause
Two effects added up. qdiv loads the buffer differently on alternate cycles, so successive ckp periods alternate (201.0 and 199.7 ps at ff, band 12). A window that holds an odd number of periods then reads up to 1.4 MHz off, which is 7 MHz/V on a 0.2 V span. div16 was also released 6 ns into the run, and its first count fell inside the first windows. In the old bench the lock point also sat at the low end of the three points at tt and ss, because the full band scan read about 22 MHz low and the points were placed from it.

## Fix
Each point is now read over the largest even number of periods in its window, div16 is released at 1 ns, and the points are placed around the lock voltage that the band scan predicts. The bench's short run then agrees with a check run of long steps and half the span (tuning deck, schematic, 6 ns steps, 2.5 ns windows, points 0.05 V apart around the lock voltage).

| corner | bench, MHz/V | check run, MHz/V |
|---|---|---|
| tt_1v80_27C | 251.35 | 251.33 |
| ff_1v89_m40C | 204.76 | 204.53 |

The two runs still place the lock voltage 4 to 6 mV apart, which is under 1.5 MHz on the tuning curve.
