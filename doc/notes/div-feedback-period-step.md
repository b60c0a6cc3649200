# fb period alternating between reference cycles

## Seen
In the whole transistor deck at tt_1v80_27C the fb period alternated by about 5 ps from one reference cycle to the next (6.3996, 6.3948, 6.4007, 6.3957 ns). The drive deck of the divider bench, clocked from an ideal 5.0 GHz source, showed the same pattern: 6402.6, 6397.3, 6402.7 and 6397.3 ps.

## Cause
The first fb taper was driven from k5, the inverter that also clocks the divide-by-2 stage for cclk. The gate load of that stage depends on its state, which changes every fb period, so the k5 edge and with it fb moved by a few picoseconds every other cycle.

## Fix
fb now has its own branch of four inverters from the Z node of the last count stage, and k5 only clocks the divide-by-2 stage. The drive deck then reads four equal fb periods of 6400.0 ps at tt_1v80_27C, and the bench prints the largest change between consecutive periods as fb_period_step_ps. The extra inverter adds about 25 ps to the latency of div16.
