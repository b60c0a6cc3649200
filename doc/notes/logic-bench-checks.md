# Logic bench checks that could not fail

Failing case: several checks of the logic bench and the reset test were met whatever the logic did. The reset test looked only for unknown outputs before the first clock. The no-lock case asked only that the recount moved the band by one, so a recount stepping away from the target passed. The normal start's div_rst check was met by the release at the start of the tail ramp, the check of bypass in power-down by a power-down written from PLL mode, and a calibration failure during the ramp found preset already high from the bias step.

Cause: each check was written against the sequence as it happened to run, not against a run in which the feature is missing.

Fix: each check now sits where only its feature can meet it (doc/sequencer.md, Building and checking), and the band chosen at a close is checked against the cclk rates of the bands counted on the way. Each check was tried against a mutated copy of the logic, run through the logic bench at tt_1v80_27C (`signoff sim` in a scratch copy of this branch, outside the repository), or through the reset test for the reset values. None of the mutations is committed, apart from the two planted faults.

| mutation | result |
|---|---|
| hold's reset value 0 in the sequencer and its reference flip-flop, arm's reset value 1 | reset test: wrong_outputs = 3 (hold, arm, gate_en) |
| bypass taken from mode bit 0 alone | power_down_from_bypass fails (bypass high in power-down) |
| bypass taken from mode bit 0 and not pd | power_down_from_bypass fails (bypass high in power-down) |
| div_rst not set at the amplitude check | normal_start fails (div_rst not held through the loop close, not released with pfd_rst) |
| no preset in the calibration failure's settings | failure_after_close fails (preset low after calibration failure) |
| recount steps away from the target (tests/faults/recount_direction.patch) | band_cannot_lock fails (band stepped by 1, -1 is toward the target) |
| coarse search decisions reversed (tests/faults/search_direction.patch) | band_cannot_lock fails (band 12 chosen, 5.04 MHz below the target at cclk) |
| the watchdog of v0.2 | loss_after_relock_close fails (hold latched only 4.8 us after the loss, lol not set); loss_after_first_close passes, the toggle being frozen at 1 there |

The runs of the last three rows used commit b3ecb8f, the others commit 29d0913, whose logic and checks are the same.
