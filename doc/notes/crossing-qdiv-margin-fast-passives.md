# Divider margin short with slow transistors and fast passives

## Run
The vco bench and the divider check deck at the crossing ss_1v71_125C_rclow (ss, 1.71 V, 125 °C, res and cap low), once each, on the schematic at commit dddd5c5 (`signoff sim crossings/fujclk.toml BENCH --corner ss_1v71_125C_rclow`, with --schematic for the divider check, 130 s and 59 s of CPU). Both runs completed.

## Seen
With low capacitors the bank and tank capacitance fall while the transistors stay slow. The top band then reaches 5.579 GHz, against 5.123 GHz at ss_1v71_125C, so 1.1 times the top frequency is 6.14 GHz. The divider check deck picks its stress frequency from the supply and drove 5.67 GHz, 1.02 times this crossing's top frequency. There the phases divided with a spacing error of 7.5 ps, about as at ss_1v71_125C (8.8 ps at 5.67 GHz in the same deck), and fb kept its period.

Copies of the same run deck were then run with only the drive frequency changed, at 0.3 V a side. They are diagnostics and not runs of the bench.

| frequency, GHz | times the top frequency | ckp period, ps | phases |
|---|---|---|---|
| 5.86 | 1.05 | 168 to 172 | divide, 340 to 344 ps |
| 6.00 | 1.075 | 164 to 172 | miss edges, 244 to 1184 ps |
| 6.14 | 1.10 | 160 to 168 | i and q at 464 to 516 ps, ib and qb stopped |

The clock from vco_buf stays regular at every point, so qdiv misses. At ff_1v71_125C the same diagnostic at 6.15 GHz, 1.1 times that crossing's top frequency of 5.591 GHz, divided correctly.

## Cause
The dividers' margin was set against the slow corner's own top frequency (5.16 GHz at ss_1v71_125C in the divider bench), where slow transistors meet slow capacitors. Fast capacitors raise the oscillator's top frequency by about 450 MHz while qdiv stays as slow, so qdiv's half-period path (stage B capturing stage A) runs out between 1.05 and 1.075 times the top frequency. The path inside qdiv was not probed further.

## Proposed fix
Hold the dividers' margin against the highest top frequency that slow transistors meet, 5.58 GHz at this crossing (6.14 GHz at 1.1 times), and speed up qdiv's stage B at ss and 125 °C to meet it. qdiv is being drawn now, so the change belongs with its layout, and its extracted netlist should be run at this crossing. The divider check deck and the divider bench would also read truer if their stress frequency came from the top band measured at the corner rather than from the supply, because at the two crossings at 1.71 V with low passives the supply picks 5.67 GHz where 6.14 to 6.15 GHz is needed.

## Run again with the stress frequency from the top band
The crossing corners now carry their top band (f_top), and the divider check deck drives 1.1 times it at the trimmed and at the amp_ok swing. On the low-Vt divider with its drawn wire budget (schematic, commit 6ad5269, 114 s of CPU) the deck at this crossing divides at 5.0 GHz with 14.1 ps of spacing error, misses 6.137 GHz at both swings and prints margin_ratio 0. The wire budget on Z and Y costs more here than the wider Z pull-up wins back, so the margin is further from 1.1 than before (the note *Divider behind the drawn wire budget at the slow corner*). The row stays pending.
