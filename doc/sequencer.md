# Sequencer and modes

The sequencer is the logic that brings fujclk from reset to lock and keeps it there. It is written in SystemVerilog and arrives with v0.2. Until then the transistor benches drive its outputs (tail code, band code, hold, preset, div_rst, the detector reset, gate_en, bypass, pd) from sources, starting from the codes that the sequencer would have chosen. This page is the description that the logic and its self-checking bench are built to.

The logic runs on lclk, the reference divided by two (78.125 MHz). The band counter runs on cclk, the oscillator divided by 64, because a clock of the same rate as lclk cannot be counted by sampling it.

## Start-up in PLL mode

| step | what happens | budget |
|---|---|---|
| bias | bias and pump powered, tail code 0, pump held, vtune preset to 0.85 V | 0.5 us |
| ramp | tail code rises one step at a time from 1 until amp_ok is seen | 2 us |
| coarse search | binary search of the band at vtune 0.85 V, counting cclk in a window timed by lclk | part of 11 us |
| trim | tail code rises until amp_high and steps back one; the top code without amp_high is a legal end | 1.5 us |
| final decision | the band nearest 5.0 GHz is chosen from a count over at least 400 lclk cycles, then amp_high is checked once more | rest of 11 us |
| close | detector held in reset while div_rst is released on a reference edge, pump released one reference period later | |
| lock | lock is declared when the frequency count agrees and the detector pulses stay short for a set number of cycles | 3 + 3.3 us |

The trim comes before the final band decision. The trim raises the core current, which changes the average capacitance of the pair and the varactors and so moves the frequency, and a band chosen before the trim would not see that move. If amp_high is set after the final decision, the code steps back one and the decision is counted again.

If no tail code gives amp_ok, the sequencer stops in calibration failure. If lock is not declared within the timeout after the loop closes, the band is counted again with the loop closed and stepped by one, and a second failure is a calibration failure. Loss of lock sets the sticky flag lol.

## Reference loss

While locked, the pump stops itself on an UP or DN pulse longer than about 1.5 ns, so vtune moves by less than 25 mV when the reference stops. That fast hold acts only while lock is high. A watchdog on cclk confirms the loss from a ref/8 toggle sampled through two flip-flops, because lclk stops with the reference.

On a confirmed loss the watchdog first sets a latched pump hold and only then clears lock and sets lol. The pump's own fast hold ends with lock, and DN stays high while the reference is missing, so without the latched hold the pump would pull vtune out of the window in about 50 ns. The latched hold is released only after the reference has returned and div_rst has realigned the divider. The loop then relocks from the held codes, and relock is judged on the phase error.

A reference loss before the first lock voids the calibration in progress. A count window that stays open while lclk is stopped reads the oscillator far too fast and would steer the search to a band several steps too low. The count is discarded, and the whole calibration starts again when the reference returns.

The lane clocks keep running through a reference loss.

## Modes

| mode | behaviour |
|---|---|
| PLL | normal operation after the start-up sequence |
| reference bypass | I and Q carry ref, Ib and Qb its complement, switched glitch-free in both directions |
| power-down | tail code 0, pump and bias off, dividers in reset, lane outputs held low, registers kept |

Reference bypass needs only the reference. It works with the oscillator stopped, after a calibration failure, and before lock. The output gate clears its PLL side asynchronously whenever the oscillator is not running (amp_ok low) and enables the bypass side from ref alone.

Power-down first clears gate_en and waits four lclk cycles, then sets tail code 0 and turns off the pump and bias. The output gates also clear asynchronously, the clock buffers' inputs are pulled to ground and the dividers reset asynchronously, so every lane rests low. On wake-up the gates open only after lock.
