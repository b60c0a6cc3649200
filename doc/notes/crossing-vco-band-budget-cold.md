# Band-choice budget missed when slow and cold

## Run
The vco bench at the crossing ss_1v71_m40C (ss, 1.71 V, -40 °C, res and cap high), once, on the schematic at commit dddd5c5 (`signoff sim crossings/fujclk.toml vco --corner ss_1v71_m40C`, 123 s of CPU). The other three crossings meet the row (17.6, 10.2 and 37.4 MHz at ff_1v71_125C, ss_1v71_125C_rclow and ff_1v89_m40C_rchigh).

## Seen
The project row band_budget reads -27.2 MHz against its floor of 0 MHz. Every other row of the bench holds. The terms of the budget are these.

| term | ss_1v71_m40C | ss_1v71_125C, CI run at commit 311142e |
|---|---|---|
| lock band, vtune for 5.0 GHz | band 1, 0.848 V | band 0 |
| lowest Kvco within 0.45 V of the lock point, MHz/V | 133.5 | 210 |
| 0.45 V times that Kvco, MHz | 60.1 | 94.5 |
| 1.3 times (half the largest step + 12.5 MHz), MHz | 46.8 | |
| drift from -40 to 125 °C at held codes, MHz | -38.9 | -39.8 |
| step back of one tail code, MHz | +1.5 | |
| spare, MHz | -27.2 | 8.9 |

The tuning curve of band 1 is steep up to 1.0 V and then flattens. Kvco is 300 to 333 MHz/V from 0.4 to 1.0 V, then 279, 214 and 134 MHz/V on the segments from 1.0 to 1.3 V. The top segment sets the budget's least slope. Kvco at the lock point is 333 MHz/V, 18 % above the slow sign-off corner's 283 MHz/V.

## Cause
The varactor gates sit on taps of a vdda ladder, so at 1.71 V every tap is 5 % lower than at 1.8 V, and at -40 °C the nfet_01v8 pieces turn over at a different vtune than at 125 °C. Together they leave no piece in transition near the top of the window, and the curve flattens above 1.1 V. This was not separated further by simulation.

The budget takes 0.45 V times the least Kvco, as if the curve were straight at its flattest slope. The measured curve itself has 112.5 MHz from the lock point to its top (5.1125 GHz at 1.30 V), against 87.2 MHz that the other terms need, and 138 MHz below it. The loop therefore has the room on this curve, but the row, as it is defined, is missed.

## Attempts
Each attempt ran the vco bench at this crossing on the schematic (`signoff sim crossings/fujclk.toml vco --corner ss_1v71_m40C --schematic -j 1`) and at ff_1v89_m40C for the oxide and the gain at lock. The core's own worst oxide was read from the same run's stress tables, because the bench prints only the worst device of the whole oscillator, a vco_buf device at 1.93 V.

| attempt | change | spare, MHz | lowest Kvco, MHz/V | Kvco at lock, MHz/V | ff_1v89_m40C: core oxide, Kvco at lock |
|---|---|---|---|---|---|
| 1 | the new bias network with the taps unchanged (commit b980159) | -25.9 | 132.7 | 341.7 | 1.89 V, 246.1 MHz/V |
| 2 | piece 5 moved from tap 22 to tap 23 | +0.6 | 182.4 | 309.9 | below 1.93 V (not read), 212.9 MHz/V |
| 3 | as attempt 2, with piece 3 at 17 um and piece 5 at 55 um, and the fixed capacitor cut to 0.210 pF to hold the band plan | +6.3 | 197.7 | 331.4 | 1.91 V on piece 5, 227.7 MHz/V |

Attempt 2 met the row but left a dip near 0.85 V at ff_1v89_m40C, where piece 5 no longer overlaps piece 4. Between attempts 2 and 3, band 1 at this crossing and band 12 at ff_1v89_m40C were swept alone in copies of the bench's tuning deck. Moving piece 4 to tap 19 or 21, or piece 3 to tap 18, traded the slope at the top of this crossing against the dip at ff one for one. A larger piece 3 fills the dip and a larger piece 5 restores the top slope, which attempt 3 combines.

## Fix
Attempt 3 is kept, without the ladder switch that commit 3957690 still had (see the note on the ladder switch in power-down). At commit f296a38 the crossing meets band_budget with 6.3 MHz to spare (lowest Kvco 196.6 MHz/V, drift -34.0 MHz), and piece 5's oxide at ff_1v89_m40C is 1.91 V against the 1.95 V limit. Kvco at lock at this crossing, 329.8 MHz/V, is still above the 234 to 291 MHz/V that the loop filter was scaled for (the design review, row DR-1), and the model bench was not run at this crossing. The vco bench's rows at the three sign-off corners are in the design review, row X-1.
