# Logic bench on values refit to the present blocks

The logic bench closes the sequencer's loops around the model with the typical corner's fitted values in model/params/tt_1v80_27C.spice. The model bench used to rewrite that file at tt_1v80_27C whenever it ran, also inside a sign-off run, where the logic bench runs beside it and read whichever version was there when its decks started.

In a whole CI run on a clean clone (commit f15c205) the model bench refit the values on the present blocks (the low-Vt qdiv taper and the 24 × 5 kOhm varactor ladder) before the logic bench started. Kvco moved from 252.8 to 251.6 MHz/V and the divider latency from 7.527 to 7.515 ns, and three of the 13 cases failed.

| Case | Failure |
|---|---|
| loss_before_lock | band 6 after the restart, 5 in the normal start |
| loss_after_first_close | relock: arm low at lock |
| recalibration | not locked with the gates open when recalibration was written |

The committed values, the model bench's fit at commit 9847a70 (the same core, the earlier qdiv), give 13 cases and no failure.

## Cause
The sequencer's final decision at typical falls close to the boundary between bands 5 and 6, so a change of Kvco under 1 % picks another band on one of the two searches of loss_before_lock. The later cases write their registers at fixed times, and a start in the other band locks after those times. This was read from the failure lines and the fitted values. No run with the refit values was traced further.

## Fix
The model bench now writes the committed file only when FUJCLK_WRITE_PARAMS=1, which `make model` sets, so a sign-off run no longer changes what the logic bench reads. The bench's dependence on the band boundary is open (project row logic_refit_values). The cases that write at fixed times must wait for lock instead, and the band check of loss_before_lock must allow the neighbouring band when the count lies within one resolution step of the boundary.
