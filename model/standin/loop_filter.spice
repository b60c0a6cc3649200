* ideal loop filter stand-in

.subckt loop_filter vtune vssa
r1 vtune nc1 8.27k
c1 nc1 vssa 52.2p
* C2 counts the varactors' and pump's capacitance on vtune
c2 vtune vssa 1.5p
.ends loop_filter
