# Noise bench CPU

The noise bench runs plain decks through the shared runner. Six oscillator points (bottom, middle and top of the range, each as designed and with the tail coil shorted) each get one kick run and one bias-point run, and the loop values, the feedback path's edges and the detector's edges are measured once at the lock point. At tt_1v80_27C the bench now costs 411 to 487 s of CPU, against 1012 s for the bench as it stood at v0.2, both measured with `signoff sim ... -j 1` on the same machine while other runs kept it loaded (CI measured 922 s for the old bench). Under that load the same deck can take twice the CPU it takes on a quieter machine (the kick run of the top point with the coil shorted took 16 s in a separate run and 28 to 33 s in the bench's runs), so compare the two benches with each other rather than with CI. The slow and fast corners took 412 s and 404 s.

## What changed

| part | before | after | CPU at tt, before and after |
|---|---|---|---|
| kick runs | 8 kicks 3.125 cycles apart, 200 steps a cycle, Sparse, reltol 1e-4 | 20 kicks 2.05 cycles apart, 50 steps a cycle, KLU, reltol 1e-3 | about 700 s and 233 s for six |
| bias points | 12 points, a reset before each of 24 noise analyses | 12 points, holds chosen by a select voltage through pwl tables, no reset | about 140 s and 69 s for six |
| search | 11 runs of 8 ns, and 8 ns runs for the bottom and top frequencies | trim, band and tune runs of 5 ns, the trim's band 8 reused by the bisection, fit runs of 8 ns, 4 ns runs for the bottom and top | about 92 s and 70 s |
| pump, filter and overlap | one deck, 10 ns transient of both pumps, edge pairs 6.4 ns apart | overlap deck of 5.3 ns with the switched pump alone, edge pairs 3.2 ns apart, and a static deck | 60 s and 17 s |
| edge chain | Sparse, 4.5 ns after the divider's release | KLU, 5.5 ns after the release (doc/notes/noise-chain-slow-feedback.md) | 69 s and 59 s |
| device noise lists | each name compared with every other name | each name's prefixes looked up in a set | about 17 s and under 1 s of Python |

The figures in the last column come from the final run at tt_1v80_27C (load average near 8) and the old bench's run (load average 6 to 7).

The kick deck's step count and tolerance were checked at tt_1v80_27C. In the middle of the range, L(1 MHz) from the first 19 of 20 kicks moved by less than 0.01 dB between 50, 100 and 200 steps a cycle (the 20th was spoiled by a 21st kick), and reltol 1e-3 gave the same steps as 1e-4. With the finished deck, the top point with the coil shorted gives the same L(1 MHz) within 0.01 dB at 50 and 200 steps a cycle. Kicks one cycle apart (1.05 cycles) moved L(1 MHz) by 0.25 dB, so two cycles is kept. The deck must stop where its next kick would start (doc/notes/noise-kick-train-end.md), and a kick across an edge must count in its own window (doc/notes/noise-kick-across-edge.md).

Holds chosen by a select voltage save the reset in the bias deck, but in the edge deck, which holds 264 nodes of a larger circuit against 139, they made each noise analysis 2.5 times slower. The edge deck keeps its parameter holds and a reset at each crossing.

## Figures before and after

Every figure is the noise bench's estimate from .noise at bias points and the impulse sensitivity, on the schematic, at tt_1v80_27C.

| figure | before | after |
|---|---|---|
| jitter_ps | 0.3406 | 0.3407 |
| pn_1mhz_dbc | -108.15 | -108.16 |
| share_osc_pct | 1.09 | 1.09 |
| share_pump_pct | 85.77 | 85.78 |
| share_resistor_pct | 6.34 | 6.35 |
| share_divider_pct | 4.71 | 4.69 |
| share_detector_pct | 2.09 | 2.09 |
| pn_1mhz_bottom_dbc | -121.86 | -121.72 |
| pn_1mhz_bottom_shorted_dbc | -123.12 | -122.98 |
| pn_1mhz_middle_dbc | -121.16 | -121.15 |
| pn_1mhz_middle_shorted_dbc | -122.36 | -122.30 |
| pn_1mhz_top_dbc | -120.52 | -120.57 |
| pn_1mhz_top_shorted_dbc | -121.29 | -121.41 |
| tail_gain_db | -1.26 | -1.26 |
| kvco_mhz_v | 276.0 | 276.5 |
| icp_ua | 198.6 | 198.6 |
| bandwidth_mhz | 2.97 | 2.97 |

The six free-running figures move by up to 0.14 dB and tail_gain_db by 0.01 dB. The move comes from the kick count and not from the step: at the top point with the coil shorted the 20-kick run gives -121.41 dBc/Hz at both 50 and 200 steps a cycle, against -121.29 with 8 kicks. The old fit took four unknowns from eight steps, so one stray step moved it further (the bottom point with the coil shorted had a fit residual of 1.3e11 rad/C with 8 kicks and has 1.7e10 with 20). The search now runs the same oscillator wrapper as the kick decks, so the lock point lands at 0.798 V instead of 0.808 V and the middle point runs at 5.003 GHz instead of 5.012 GHz.

## The bias node path

Counting the bias nodes adds a third oscillator copy to each kick run, one small AC deck for the push sizes and a third noise analysis at each bias point. On this machine under a load average near 9, the bench at tt_1v80_27C took 314 s of CPU before (commit dc48f52) and 400 s after (commit 6e6c731). Each kick run went from 25 to 28 s to 32 to 40 s, and each bias point run from 6 to 9 s to 8 to 12 s. The rest is unchanged.
