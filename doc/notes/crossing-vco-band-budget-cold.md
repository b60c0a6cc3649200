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

## Proposed fix
Keep slope at the top of the window when slow and cold, for example by moving the top well piece one tap up or adding a small piece on tap 23. A higher tap raises the gate-oxide stress at the fast corner, where the margin is 16 mV (the review of v0.1, finding V1-7), so the oxide must be checked at ff_1v89_m40C and ff_1v89_m40C_rchigh with the same change. The alternative, a budget that counts the reach of the measured curve in place of its least slope, changes the definition of a project row after a miss and needs the design review's agreement. Kvco at the lock point at this crossing (333 MHz/V) also lies above the 234 to 291 MHz/V that the loop filter was scaled for (the design review, row DR-1), and the model bench, which judges bandwidth and peaking, was not run here.
