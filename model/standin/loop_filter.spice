* ideal loop filter stand-in

.subckt loop_filter vtune vssa
r1 vtune nc1 8.3k
c1 nc1 vssa 53p
c2 vtune vssa 0.7p
.ends loop_filter
