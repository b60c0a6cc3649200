# Ten transistor cycles started far from lock

## Seen
At ss_1v71_125C the ten cycles of the whole transistor deck started 235 ps from lock for an aim of 60 ps, and ended at 158 ps, so they showed the pull-in of a large error rather than the loop in lock. At tt_1v80_27C they started 42 ps from lock and then drifted by 1 to 3 ps a cycle.

## Cause
Three things moved the start. The first fb edge was predicted by a preset deck of the oscillator and dividers alone, released at 6 ns with other loads and supplies, which put the edge 175 ps early at ss against the whole deck. The reference net lags its source by 29 ps at tt, which the aim left out. The whole deck also ran fast when the loop closed: as the tank starts, the varactors push about 21 mV onto C2 (tt), which leaks into C1 with a time constant near 12 ns, and the whole IP runs about 1.5 MHz above the oscillator alone at the same vtune. With the first two fixed, the ten cycles at tt still started at 15.4 ps and rose to 28.5 ps.

## Fix
The whole deck now places its own start. It runs with the loop open until its first fb edge after the divider release, and ngspice then sets the reference edge 15 ps after the next fb edge, less the reference net's measured lag, and releases pfd_rst and hold 1 ns before it (stop, alter and resume in one run). An open-loop run of the whole deck for 22 ns measures the start-up kick and the frequency first, and the closed-loop runs start C1 at the voltage that gives 5.0 GHz and C2 below it by the kick. The ten cycles then start at 14.3 ps at tt_1v80_27C and at 14.1 ps at ss_1v71_125C and fall to 8.6 ps and 4.6 ps. In one earlier run at tt, fb's period alternated by about 5 ps from one reference cycle to the next, which put the start 3.5 ps from its aim.
