# Sequencer and modes

The sequencer brings fujclk from reset to lock, keeps it there through a loss of the reference, and carries the register block for the modes. It is synthesisable SystemVerilog in logic/, one module a file, with fujclk_ctrl at the top. Icarus 13 (-g2012), Yosys with read_slang and Verilator lint all read it. Registers end in _q and _d, and always_ff and always_comb are kept apart. It has no latch and no initial block.

| module | function |
|---|---|
| fujclk_ctrl | top: lclk divider, synchronisers, the delayed pump release, output merging |
| fujclk_seq | start-up, band search, loop close, lock detection, reference loss and power-down, on lclk |
| fujclk_meter | count windows on lclk, their settle and drain times, capture of the count |
| fujclk_counter | band counter on cclk, gated by the window synchronised from lclk |
| fujclk_watchdog | reference watchdog on cclk |
| fujclk_regs | register block |
| fujclk_sync, fujclk_reset_sync | two-stage synchroniser, reset synchroniser |
| fujclk_ctrl_cosim | d_cosim wrapper with one input and one output vector |

## Clocks and resets

Three clocks are used. The reference clocks the lclk divider and two flip-flops that release the pump one reference period after a loop close. lclk is the reference divided by two (78.125 MHz) and clocks the sequencer, the meter and the registers. cclk is the oscillator divided by 64 (78.125 MHz at 5.0 GHz) and clocks only the band counter and the watchdog. A clock of the same rate as lclk cannot be counted by sampling it, so the counter runs on cclk itself.

rst_n is asserted asynchronously and released through a reset synchroniser in each domain. The cclk domain stays in reset until cclk runs. The watchdog is also held in reset whenever the sequencer is not watching (watch low), because its flags must clear while cclk is stopped by div_rst or power-down.

Every signal that leaves the lclk domain comes straight from a flip-flop: the count window into the cclk domain, and bypass into the output gate.

## Ports

| port | direction | description |
|---|---|---|
| ref_clk | in | 156.25 MHz reference, named ref in the SPICE views (`ref` is a SystemVerilog keyword) |
| cclk | in | oscillator divided by 64 |
| rst_n | in | asynchronous reset, active low |
| amp_ok, amp_high | in | amplitude flags of the peak detector, asynchronous |
| late | in | pump flag for an UP or DN pulse longer than about 1.5 ns, asynchronous |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write port, sampled on the rising edge of lclk |
| lclk | out | logic clock, reference divided by two |
| reg_rdata[7:0] | out | register read data, decoded from reg_addr without a clock |
| lock, lol | out | lock and sticky loss of lock |
| tail[2:0], band[3:0] | out | tail current code and band code (1 switches a bank capacitor in) |
| icp[1:0] | out | pump current code |
| hold, preset | out | pump hold, vtune preset to 0.85 V |
| arm | out | enables the pump's fast hold |
| late_clr | out | clears the pump's late flag |
| pfd_rst, div_rst | out | detector reset, divider reset |
| gate_en, bypass, pd | out | lane gates, reference bypass, power-down |
| cal_fail | out | calibration failure (status, also brought out for benches) |

## Start-up in PLL mode

After reset release, or after a new calibration is requested, the sequencer runs the steps below. Times are in lclk cycles of 12.8 ns.

| step | what happens | lclk cycles | time |
|---|---|---|---|
| bias | tail code 0, pump held, vtune preset, dividers and detector in reset | 40 | 0.51 us |
| ramp | tail code rises from 1 until amp_ok is seen | 16 a code | up to 1.43 us |
| trim | tail code rises until amp_high and steps back one, or ends at the top code | 16 a code | up to 1.23 us |
| coarse search | band bits 3 to 1 by binary search, one 64-cycle window each | 3 x 80 | 3.07 us |
| fine counts | the odd code left by the search and its neighbour across the target, 400-cycle windows | 2 x 416 | 10.65 us |
| amplitude check | amp_high steps the tail back one code, without a recount | 9 | 0.12 us |
| close | detector and dividers in reset, then div_rst and pfd_rst released together on an lclk edge | 4 | 0.05 us |
| lock | a full 256-cycle window with the right count and no late flag | 268 | 3.43 us |

The trim runs before the band search, so the band is chosen at the amplitude that the oscillator will run at. The trim raises the core current, which moves the frequency, and a band chosen before it would not see that move. If amp_high is already set at the first code that gives amp_ok, that code is kept. The tail never steps back below it.

The band search runs at the mid band (8) for the ramp and trim, with the pump held and vtune preset to 0.85 V. A higher band code is a lower frequency. Each coarse window of 64 lclk cycles keeps a band bit when the cclk count reaches 64, that is when the oscillator is at or above 5.0 GHz. After three decisions the search leaves an even code and the code above it. The odd code is counted over 400 cycles (12.5 MHz a count). Its neighbour across the target is then counted the same way: the code above when the count reached 400, the code below when it did not. The band whose count is nearer to 400 is kept, and a tie keeps the first. Both counts can fall on the same side of 400 when a band tested in the coarse search lay within one coarse count (78 MHz) of the target and was misjudged. The band then steps on toward the target, without another count, by the remaining error divided by the step between the two counts, rounded and at most two bands. A count window in which amp_ok fell, or in which cclk never echoed the window, is void. The tail then steps up one code and the same band is counted again. A void window at the top tail code is a calibration failure.

The loop closes with the detector held in reset while div_rst is released on a reference edge. hold and preset pass through flip-flops on the reference, so the pump is released one reference period after div_rst. The lock window then starts. The counter's window is synchronised into the cclk domain, and cclk's echo of it comes back through two flip-flops. Lock is declared when a window of 256 lclk cycles counts 256 cclk cycles within one count and no late flag was sampled in it. A late flag restarts the window at once. lock, arm and gate_en rise together.

late is sampled on every rising edge of lclk through two flip-flops. late_clr is high while lclk is high and the reference is low, that is in the second half of the first reference period of each lclk cycle. Each sample therefore covers the detector comparison at the reference edge where lclk falls.

## Loss of lock and timeout

In lock, four late samples in a row or a window count more than two away from 256 clear lock and set lol. The loop stays closed and the lock window runs again. lol is sticky and is cleared only by reset or by the lol_clear command.

If lock is not declared within 768 lclk cycles (9.8 us) of a loop close, the band is counted over 400 cycles with the loop closed. The band steps one code toward the target (up when the count reached 400, down when it did not), vtune is preset again and the loop closes again. A second timeout, a void recount or a step beyond band 0 or 15 is a calibration failure. Lock clears the retry, so a later relock gets its own recount.

In calibration failure the tail code is 0, the pump is held, vtune is preset and cal_fail is set. A failure reached with arm high, after a loss of lock, first passes through the gate-off wait (see Modes). Reference bypass still works. A recalibration command, power-down and wake-up, or reset starts the sequence again.

## Reference loss

Reference loss is caught twice. The pump's own fast hold acts first: while arm is high, an UP or DN pulse longer than about 1.5 ns tri-states the pump. arm rises at the first lock and stays high through any later loss and relock. Only reset, power-down and a new calibration clear it, so a second loss during a relock is held too.

The watchdog confirms the loss in the cclk domain, because lclk stops with the reference. It samples bit 1 of a two-bit lclk counter, a ref/8 toggle that changes every 25.6 ns, through two flip-flops. It starts counting three cclk cycles after its reset release, once the synchroniser holds sampled values, and four cclk cycles without a change are a loss. The watchdog then sets its latched hold, and one cclk cycle later it clears lock and sets lol on the outputs. Because the count does not wait for a first change of the toggle, a reference that stops just after a loop close is caught too. The lanes stay clocked, since gate_en and the oscillator are left alone.

When the reference returns, the sequencer sees the watchdog's flag through two lclk flip-flops. Once the loop has closed on its codes, that is in lock wait after any close or at any time after the first lock, it keeps the band and tail codes, sets its own hold and lol, and asserts div_rst and pfd_rst. One cycle later it stops watching, which clears the watchdog's flags. After four cycles, and once the flag reads clear, div_rst and pfd_rst are released on an lclk edge and the pump follows one reference period later. vtune is not preset, so the loop relocks from the held codes and the held tuning voltage.

Note that arm is low before the first lock, so a loss in lock wait after the first close is held by the watchdog alone. The pump runs for the watchdog's reaction time and the filter's state moves by several hundred millivolts before the relock (doc/notes/logic-unarmed-loss-after-close.md).

A reference loss during the band search voids the calibration in progress. A count window that stays open while lclk is stopped reads the oscillator far too fast and would steer the search several bands too low. The count is discarded, and the whole calibration starts again from the bias step when the reference returns. lol is not set, since there was no lock to lose. A loss during a recount before the first lock does the same.

## Modes

| mode | behaviour |
|---|---|
| PLL | normal operation after the start-up sequence |
| reference bypass | bypass is set and the output gate passes the reference, while the loop keeps running and stays locked |
| power-down | gate_en cleared, and four lclk cycles later tail code 0, pump held, detector and dividers in reset and pd set, with the registers kept |

Reference bypass needs only the reference. It works with the oscillator stopped, after a calibration failure and before lock. bypass is low in power-down.

Power-down first clears gate_en, arm and lock, and waits four lclk cycles (51.2 ns, state 10) before it sets pd and tail code 0. The output gates also clear asynchronously, the clock buffers' inputs are pulled to ground and the dividers reset asynchronously, so every lane rests low. When you write PLL or bypass mode again, a full calibration runs, and gate_en opens only at its lock.

Every other stop of the oscillator with the gates open passes through the same wait before tail code 0: a recalibration command while arm is high, and a calibration failure reached with arm high. A stop with the gates already closed, such as a failure during the band search, goes straight on.

## Register map

Writes take effect on the rising edge of lclk while reg_we is high. Unused bits and addresses 5 to 7 read 0. Commands read back as 0.

| address | field | bits | reset | access | effect |
|---|---|---|---|---|---|
| 0 | mode | 1:0 | 00 | RW | 00 PLL, 01 reference bypass, 10 or 11 power-down |
| 0 | icp | 3:2 | 01 | RW | pump current: 00 150 uA, 01 200 uA, 10 250 uA, 11 300 uA |
| 1 | recal | 0 | 0 | W | 1 starts a new calibration, ignored in power-down |
| 1 | lol_clear | 1 | 0 | W | 1 clears lol |
| 2 | lock | 0 | 0 | R | loop locked |
| 2 | lol | 1 | 0 | R | sticky loss of lock |
| 2 | cal_fail | 2 | 0 | R | calibration failed |
| 2 | arm | 3 | 0 | R | fast hold enabled, lanes gated on |
| 3 | band | 3:0 | 1000 | R | band code in use |
| 3 | tail | 6:4 | 000 | R | tail code in use |
| 4 | state | 3:0 | 0000 | R | sequencer state, as in the table below |

The reset values give PLL mode with the 200 uA pump code, so a release of rst_n alone starts the sequence.

| state | name | state | name |
|---|---|---|---|
| 0 | bias | 7 | lock wait |
| 1 | ramp | 8 | locked |
| 2 | trim | 9 | recount |
| 3 | coarse search | 10 | gates off |
| 4 | fine counts | 11 | power-down |
| 5 | amplitude check | 12 | calibration failure |
| 6 | close | | |

## Results

These figures come from the logic bench at tt_1v80_27C on this branch at commit b3ecb8f (`signoff sim signoff/fujclk.toml logic --corner tt_1v80_27C`), which runs the sequencer in Icarus around the behavioural model with the typical corner's fitted values of the schematic blocks. They are model figures, not transistor figures.

| case | result |
|---|---|
| normal start | lock 19.29 us after reset release, band 5, tail code 5, vtune 0.781 V; band 5 reached by a step on from bands 7 and 6, 0.29 MHz at cclk above the target for a 0.615 MHz band step; div_rst held until the loop close and released with pfd_rst |
| bypass and back | bypass follows each write within four lclk cycles, lock and gate_en stay high |
| 1 us reference loss in lock | hold raised 87 ns after the loss and before lock drops, filter state moved 5.6 mV, cclk kept running, divider realigned before the pump is released |
| second 1 us loss, 36 ns after the relock's close | arm still high, hold latched 95 ns after the loss, lol set again after a lol_clear, filter state moved 7.6 mV, lock back 3.51 us after the return on the same codes |
| power-down from lock | pd four lclk cycles after gate_en falls, the calibration starts on wake-up and gate_en stays low until its lock |
| reference loss before the first lock | a loss in the first coarse window of the wake-up calibration restarts it on the return, lol stays low, and the loop closes on band 5 as in the normal start |
| amp_high after the final decision | tail steps back from 6 to 5, same band, loop closed at the same time after the restart as in the normal start, so no recount |
| 1 us loss 10 ns after the first close | hold latched 124 ns after the loss with arm low, the filter state moved 437 mV before it, lol set, lock back 3.68 us after the return on the same codes |
| recalibration from lock | tail code 0 52 ns after gate_en falls |
| no band can lock (1 kOhm leak on vtune) | loop closed on band 3, timeout, recount with the loop closed and hold low (cclk at 77.05 MHz), loop closed again on band 2, toward the target |
| second timeout | calibration failure 9.84 us after the second close, with vtune preset again, pump held and tail code 0 |
| no tail code starts the oscillator | cal_fail within the ramp, tail code 0, pump held, bypass still works |
| power-down written in bypass | mode 11 clears bypass at once and sets pd |

The reset test finds no unknown output and no output with a wrong value, and Yosys finds no latch in 1289 generic cells. Mapped to sky130_fd_sc_hd with the typical Liberty, outside the bench and before the changes of this version, the logic took 1038 cells, 145 of them flip-flops, and 8758 um².

The phases of the normal start against the lock-time budget are listed below. The band search takes 2.9 us more than its share, which the faster ramp, trim and lock count make up.

| phase | budget | model, tt_1v80_27C |
|---|---|---|
| bias | 0.5 us | 0.54 us |
| tail ramp | 2 us | 0.61 us (amp_ok at code 3) |
| trim | 1.5 us | 0.82 us (amp_high at code 7, back to 6) |
| band search, amplitude check and close | 11 us | 13.89 us |
| settling and lock count | 3 us + 3.3 us | 3.43 us |
| margin | 3.7 us | 5.71 us |
| total | 25 us | 19.29 us |

## Building and checking

`make logic-image` builds the Icarus image build/logic/fujclk_ctrl.vvp that model/ctrl_cosim.spice loads through d_cosim. `make logic-reset` runs the reset test, `make logic-sequence` the sequence testbench, `make logic-lint` runs Verilator, and `make logic-synth` synthesises the logic with Yosys and fails on any latch. `make logic` runs all five.

The reset test, logic/tb_reset.sv, compares every output with its reset value (hold, preset, pfd_rst and div_rst high, tail, arm, gate_en, lock, lol, pd, bypass, cal_fail, lclk and late_clr low, band 8, pump code 01 and the control register on the read port) before any clock edge and with the clocks running. It then locks on an idealised oscillator, stops the reference and gives a second rst_n pulse, and checks the same values in that reset and after its release with the reference still stopped. It prints unknown_outputs and wrong_outputs, each a count of outputs.

The subcircuit ctrl_cosim in model/ctrl_cosim.spice has the ports of fujclk_ctrl as single-bit nets, followed by vdd and vss. Its parameter supply sets the bridge levels (switching at half of it), and image gives the path of the Icarus image, relative to the folder that ngspice runs in unless you give it whole. Note that d_cosim lists the bits of a vector from the top bit down.

The logic bench (`signoff sim signoff/fujclk.toml logic`) closes the sequencer's loops around the behavioural loop of model/pll_analog.spice with the typical corner's fitted values. It builds its own Icarus image and OSDI files, runs the reset test and the synthesis, and runs three decks on the harness benches/logic_harness.sp, the cheaper first. A deck with a failed case ends the bench, and the cases of the decks not run are listed as failures, which keeps the planted faults' runs short. The bench prints each case's failures and the figures failures, cases, unknown_outputs, wrong_outputs and latches. A latch, an unknown output or a wrong reset value counts as a failure too.

| deck | cases |
|---|---|
| logic_fail.sp | no tail code starts the oscillator (the bench holds the model's tail inputs at 0), then bypass, and a power-down written while in bypass |
| logic_no_lock.sp | a 1 kOhm leak from vtune to ground that the pump cannot hold up, so that no band locks: the timeout, the recount with the loop closed, the loop closed again one band over, and the second timeout's calibration failure, run with the model's tail inputs opened 0.5 us after the second close (a stopped oscillator costs a third of the CPU of a loop that cannot lock, and the sequencer sees the same) |
| logic_start.sp | normal start, bypass and back in lock, a 1 us reference loss in lock, a second loss 36 ns after the relock's close, power-down from lock and wake-up, a loss in the first coarse window of the wake-up calibration, amp_high forced after the restarted calibration's final decision, a loss 10 ns after its first close, and a recalibration from the relock |

Some checks judge a feature only where the deck makes it act. The normal start's band is checked against the cclk rates of the bands counted on the way, and must lie within half a band step and one count (0.195 MHz at cclk) of the target. A band that was not counted itself is judged by the line through the two neighbouring bands counted nearest to it. The recount must step toward the target that the cclk rate during the recount shows, with hold low. The losses after a close must find the pump released and lol cleared before the reference stops (the harness writes lol_clear between the losses), and the failure after the second timeout must find vtune released before it. The power-down written in bypass writes mode 11, so bypass must fall on the power-down although bit 0 of the mode stays set.

The harness forces amp_high only while the state register reads 5 to 8, that is from the amplitude check to lock, so the force always comes after the final band decision. It measures the held tuning voltage on the loop filter's C1 node, because vtune itself carries the pump's charge on C2 for the 1.5 ns before the fast hold acts. The losses after a close are placed by reference cycle, and the bench checks that each one falls within 3 ns of its intended 10 or 36 ns after the measured close, so a change of the model that moves a close shows up as a failure.

`make logic-sequence` runs logic/tb_sequence.sv, a short Icarus testbench on an idealised oscillator. It covers the same start, loss and power-down sequence in under a second, losses 10 and 36 ns after a first close and 40 to 79 ns after four relock closes, a band that cannot lock, which the recount steps past, and the calibration failure of a locked band and its neighbour that stop locking. It checks every fall of the tail code to 0 against the last fall of gate_en.
