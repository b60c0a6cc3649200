# Clock buffer stops above 5.0 GHz when slow and cold

## Run
The divider check deck at the crossing ss_1v71_m40C (ss, 1.71 V, -40 °C, res and cap high), once, on the schematic of vco_buf, qdiv and div16 at commit dddd5c5 (`signoff sim crossings/fujclk.toml divider_check --corner ss_1v71_m40C --schematic`, 55 s of CPU). The deck drives both vco_buf inputs with 0.3 V a side through 50 Ohm, first at 5.0 GHz and then at its stress frequency, which it picks from the supply (5.67 GHz at 1.71 V). The crossing's top band reaches 5.162 GHz in the vco bench, so 5.67 GHz is 1.10 times its top frequency.

## Seen
At 5.0 GHz the chain works. The clock swings from 0.06 to 1.67 V, the four phases are rail to rail with a largest spacing error of 1.58 ps, and fb has a period of 6.400 ns. At 5.67 GHz ckp makes fewer than ten rising edges in the 14.5 ns window, the phases stop and fb never rises, so the deck's measures find nothing and signoff voids the run.

Copies of the same run deck were then run with only the drive changed, on the same header and netlist. They are diagnostics and not runs of the bench.

| drive, V a side | frequency, GHz | ckp period, ps | phases |
|---|---|---|---|
| 0.30 | 5.00 | 196 to 204 | divide, 396 to 404 ps |
| 0.30 | 5.08 | 188 to 212 | miss edges, 384 to 1380 ps |
| 0.30 | 5.16 | 168 to 368 | miss edges |
| 0.30 | 5.42 | 23 edges in 14.5 ns | stopped |
| 0.374 | 5.16 | 192 to 196 | divide, 384 to 392 ps |
| 0.374 | 5.68 | 160 to 196 | miss edges |
| 0.15 | 5.00 | no edge | stopped |

0.374 V is the swing of the vco bench at this crossing at the top tail code, where the trim ends because amp_high is never reached. 0.15 V is the amp_ok swing, and the peak detector check trips amp_ok at 155 mV here.

At 5.67 GHz and 0.3 V the swing barely grows along the chain. Over the last 5.5 ns the first coupled input (ac) swings 0.41 to 0.98 V, amp1 0.43 to 0.96 V, amp3 0.44 to 0.99 V, amp5 0.39 to 1.05 V and the predriver (amp7) 0.50 to 1.00 V, so the output stage is never switched fully.

## Cause
Each self-biased gain stage of vco_buf has a gain near one at 5.1 to 5.7 GHz at ss and -40 °C, so six stages do not turn a 0.3 V sine into a full clock. The block already uses low-Vt NMOS in its gain stages because the regular devices sit close to threshold at the trip point when slow and cold. Its PMOS are still regular devices, and which device limits the stage was not separated by simulation.

The dividers' margin row (div_margin) is read from the divider bench, which was not run at the crossings. These runs show the buffer passing no clean clock at 0.3 V above about 5.0 GHz, below the crossing's own top frequency, so that row would miss here.

## Proposed fix
Raise the gain-bandwidth of the buffer's gain stages at ss and -40 °C, for example with pfet_01v8_lvt in the gain stages to match the NMOS, more current a stage at the same ratio, or a fourth coupled pair. Then check again, at ss_1v71_m40C, the divider check deck and the divider bench's margin sweep at the trimmed and the amp_ok swing, and at ff_1v89_m40C and ff_1v89_m40C_rchigh the clock peak, whose oxide margin is 16 mV at the fast corner (the review of v0.1, finding V1-7). A wider first stage loads the tank, as the attempts on the I/Q spacing found.

## Outcome
Three rebuilds of vco_buf were tried on this branch and none was kept (see *Cross-coupled inverter pairs latched the clock buffer when slow and cold*, *Low-Vt PMOS stages too slow at ss and 125 C* and *Current-mode front end for the clock buffer*). The best, two current-mode pairs of low-Vt NMOS ahead of the present CMOS stages, gained 2.49 and 3.98 at 5.68 GHz here, but its CMOS stages still distorted the clock, and it left the divider margin at ss_1v71_125C at its limit. vco_buf is now one subcircuit with both tank nodes and both clocks as ports, with its two chains unchanged.

The divider check deck now counts the phases' edges and skips its other measures when they do not divide, so it completes at this crossing. signoff/cold.toml runs it at ss_1v71_m40C with f_top at 5.162 GHz and reads margin_ratio, which must be at least 1.1. It reads 0 (schematic, this branch): the chain divides at 5.0 GHz and at 5.678 GHz divides at neither 0.3 V nor 0.15 V a side. The row is pending with its attempts.
