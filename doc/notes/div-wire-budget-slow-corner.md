# Divider behind the drawn wire budget at the slow corner (open)

## Seen
With qdiv's drawn wire budget on the schematic benches as capacitors on its inner nodes (2.5 fF on each Z, Y and t node, 3 fF on each u node and 4 fF on each clock), the first design stopped dividing at ss_1v71_125C at the divider check deck's stress frequency of 5.67 GHz (1.1 times the top band there), and its spacing error at 5.0 GHz rose from 1.92 to 5.22 ps. Both runs are of the divider check deck with vco_buf as two single-ended chains (schematic, this branch, before and after the budget was added).

Runs of qdiv alone from ideal clock edges (the spacing deck's 40 ps edges through 560 ohm, loaded with the output gate) at ss_1v71_125C and 5.67 GHz separate the parts of the budget.

| Wire on qdiv | Spacing error at 5.67 GHz, ps |
|---|---|
| none | 1.33 |
| the whole budget | does not divide |
| the budget without the Y nodes | 6.98 |
| the budget without the Z nodes | 9.49 |
| the budget without the clocks | does not divide |

## Cause
Z is a dynamic node that must cross the next stage's threshold before the other clock rises. At ss_1v71_125C and 5.0 GHz, in the divider check deck with the budget, Y fell 42 ps after ckp rose, Z rose 51 ps after Y, and ckn rose 6 ps after that. Z's rising edge runs through the Y stack and the Z pull-up, and 2.5 fF is about a fifth of Y's capacitance and a tenth of Z's. When Z crosses late, the next stage's Y falls slowly and every later edge moves with it, so the spacing error grows before the divider misses a cycle.

The present vco_buf makes it worse. Behind it the clocks swing only 0.14 to 1.55 V at ss_1v71_125C with the clock wire, so the NMOS clock devices never quite turn off and the Y precharge competes with the stacks.

## Fix
The Z pull-up was widened from 3 to 3.5 µm, which is all that Y's load allows without a wider clocked stack. From ideal clocks the divider then reads 1.2 ps at 5.0 GHz and divides at 5.67 GHz with 10.5 ps of error. Wider Y and Z stacks divided there with 4.2 ps from the ideal clocks, but they add about 5 fF to each clock, and behind the present vco_buf the clocks then swung only 0.19 to 1.50 V and the phases missed cycles already at 5.0 GHz. The row div_margin at ss_1v71_125C therefore rests on the clock that the differential vco_buf gives. From ideal clocks with the kept sizes, the spacing error at ss_1v71_125C and 5.0 GHz grows as the clock's high level falls.

| Clock levels, V | Spacing error at 5.0 GHz, ps |
|---|---|
| 0 to 1.71 | 1.2 |
| 0.06 to 1.61 | 1.9 |
| 0.06 to 1.51 | 4.0 |

The buffer must therefore bring each clock within about 0.1 V of both rails at ss_1v71_125C, into qdiv's clock inputs and 4 fF of wire.

## Status
Open. Behind vco_buf as one subcircuit with its two unchanged chains (schematic, commit 6ad5269), the divider bench at ss_1v71_125C read 16.9 ps at 5.0 GHz and missed already at 1.0 times the top frequency, and the divider check deck divided at 5.0 GHz with 18.6 ps of error and printed margin_ratio 0. The gate bench read 144.1 ps there. Because div_margin, iq_corners and min_pulse were met at that corner before, the IP's benches were left without the budget, and the project row qdiv_wire_in_ip holds it open until a clock buffer drives it. Without the budget the same divider reads margin_ratio 1.1, 1.51 ps and 189.5 ps at ss_1v71_125C (schematic, commit 622499d). The capacitors of the budget, benches/qdiv_wire.spice, can be taken from commit 6ad5269.
