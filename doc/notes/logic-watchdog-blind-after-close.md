# Watchdog blind just after a loop close

Failing case: a reference that stops within a few tens of nanoseconds of a loop close. The watchdog is held in reset while the sequencer is not watching, which includes every close, and it began to count stale cclk cycles only after it had seen the ref/8 toggle change. When the reference stopped before a change reached the synchroniser, or with the toggle frozen at the synchroniser's reset value, no change was ever seen. Nothing was latched for the whole loss and the sequencer waited in lock wait after the return. In the sequence testbench with the watchdog of v0.2, a loss 36 ns after the first close of a recalibration left hold and lol low.

Cause: the seen flag was added to stop a false trip as the watchdog was enabled (doc/notes/logic-watchdog-start.md), and it made the count depend on the reference it is meant to check.

Fix: the stale count starts three cclk cycles after the watchdog's reset release, when the synchroniser and its compare flip-flop hold sampled values. The toggle changes every two cclk cycles and the limit is four, so the false trip does not return. A loss once the loop has closed on its codes now realigns the divider and relocks from them, before the first lock as well, and sets lol. The sequence testbench stops the reference 10 and 36 ns after a first close and 40 to 79 ns after four relock closes, one lclk cycle apart so that the toggle freezes at each of its phases.

In the logic bench the toggle's phase at a loss is set by the model's timing. With the watchdog of v0.2, a loss 42 ns after the relock's close was still caught in the bench, as was one 48 ns after it in the start deck run alone, while one 36 ns after it was missed. The bench's case loss_after_relock_close therefore uses 36 ns. Its loss 10 ns after the first close falls where the toggle is frozen at 1 and was caught by the old watchdog too.
