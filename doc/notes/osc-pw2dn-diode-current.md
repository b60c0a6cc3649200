# Kit p-well diode draws a false current from vtune

## Seen
The first operating point of the core at the typical corner put vtune 7 mV below its source through 1 kOhm. The vtune source delivered 7 to 9 uA, while the supply and the gate sources carried none of it. The current scaled with the area given to the p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn), and it vanished when either that diode or the varactor on the same node was removed.

## Cause
The diode alone and the MOSFET alone are both clean, so the pair breaks current balance in this ngspice and kit. The cause inside the models was not traced further.

## Fix
The isolated p-well junctions (pair well on tail_top, varactor well on vtune) are estimated as ideal capacitors to vdda (37 fF and 60 fF), from the diode's own capacitance per area at the operating bias. A comment in vco_core says why.
