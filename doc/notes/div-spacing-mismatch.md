# Phase spacing under mismatch (open)

## Seen
Without mismatch the divider bench reads a spacing error of 0.1 to 1.3 ps at the three corners. With the kit's device mismatch at tt_1v80_27C (20 fixed-seed samples, divider bench, schematic) the largest error of the four spacings reads 2.2 to 8.2 ps, and 16 of the 20 samples exceed the specification's 3 ps. At the lane outputs it reads 5.6 to 12.3 ps.

## Cause
Each sample was split into its four spacings and the skew between the ckn and ckp rising edges. The skew of the two vco_buf chains stays within about 2 ps in most samples (4.1 ps in one), while the four spacings scatter by 2 to 6 ps with no phase always at fault. Most of the error therefore comes from the delay of each qdiv rail from its clock to its output: the TSPC stages, whose stacks are 1.5 and 2.5 um wide, and the first stage of each output taper, a minimum inverter driven by the slow Z node.

## Status
Open. Widening the taper and the stacks loads the Z nodes, and the divider's margin at ss_1v71_125C is only just 1.1 times the top frequency, so the two must be traded together. Larger first taper stages, a longer channel in the stages that see slow edges, and a retiming of the four outputs on the opposite clock are the candidates. The lane buffers add their own mismatch on top, which the stretch row lane_iq shows.
