# Unused current segment drew charge from the output

## Seen
In the pulsed current measurement at ss_1v71_125C the up current at vtune 1.1 V was 159 uA, against 162 uA in a DC sweep of the same circuit. The base and bit 0 segments together delivered the DC value, and about 3 uA went missing at the output node.

## Cause
The cascode of the unused bit 1 segment kept its gate on icp_ref while its source device was off. Each time the output node moved up at the start of a pulse, that cascode conducted backwards and charged the floating node below it.

## Fix
The code switches now take the cascode gate of an unused segment to its rail as well as the source gate, on both the pmos and the nmos side. The pulsed and DC currents now agree within 0.2 %.
