# Logic bench CPU

The logic bench took 491 s of CPU at tt_1v80_27C in CI, and CI runs it again for each planted fault of the logic. With recount_direction added beside search_direction, the bench and its two faults now cost less than the bench and its one fault did before.

| run | before, commit dc48f52 | after, commit b3ecb8f |
|---|---|---|
| logic bench | 268 s | 186 s |
| fault search_direction | 227 s | 98 s |
| fault recount_direction | | 101 s |
| bench and its faults | 495 s | 385 s |

Each figure is the user and system CPU of `signoff sim signoff/fujclk.toml logic --corner tt_1v80_27C` for a copy of the branch with the fault's patch applied, on this machine while other runs kept the load between 9 and 11 on 8 cores. Under that load the same deck varied by up to a quarter between runs (the start deck took 79, 91 and 100 s in three runs of the same commit), so compare the columns with each other rather than with CI.

## What changed

A locked or closed loop costs about four times the CPU of a band search for each simulated microsecond, because of the detector's pulses. The old decks waited about 6 us in lock after three of their locks, and the loss before lock had a deck and a calibration of its own. The three decks now simulate 96.5 us against 128 us:

| deck | simulated | CPU in the run after |
|---|---|---|
| logic_fail.sp | 4.5 us | 4 s |
| logic_no_lock.sp | 41.2 us | 86 s |
| logic_start.sp | 50.8 us | 91 s |

The loss before the first lock now falls in the wake-up calibration of the start deck, and the restarted calibration carries the amp_high case and the loss after its first close. The no-lock deck stops the oscillator 0.5 us after its reclose, so its second timeout runs without the detector's pulses at about a third of the CPU. The decks run from the cheapest, and a deck with a failed case ends the bench with the later decks' cases listed as not run. Both planted faults of the logic fail in the no-lock deck (search_direction by the band chosen at the first close, 5.0 MHz off at cclk, and recount_direction by the recount's step), so their runs skip the start deck.
