# Filter moved by a loss before the first lock

Seen: in the logic bench's case loss_after_first_close, the reference stops 10 ns after the first loop close of a calibration. The watchdog latches the hold 124 ns after the loss, but in that time the filter's state moves by 437 mV, against 5.6 mV for a loss in lock (logic bench at tt_1v80_27C, model with the typical fit). The loop relocks from the held codes 3.68 us after the reference returns, within the 6.3 us allowed.

Cause: arm, which enables the pump's fast hold, is set only at the first lock. With the reference stopped the detector holds DN high, and the pump runs at full current until the watchdog's hold.

Fix: none. Arming the fast hold at the loop close would trip it on the long pulses of every acquisition, and the relock from the held codes recovers the move. A loss in this window costs a slower relock, not a wrong band.
