* qdiv cut down to a few wires, in the form Magic writes
.subckt qdiv ckp ckn rst i q ib qb vddd vssd
X0 apz apy vddd vddd sky130_fd_pr__pfet_01v8 ad=1.155 pd=7.66 as=1.155 ps=7.66 w=3.5 l=0.15
Cw0 apz vssd 2e-15
Cw1 apz apy 5e-16
Cw2 apy vssd 1e-15
Cw3 ckp ckn 3e-16
Cw4 ckp vssd 2.5e-15
Cw5 ckn vssd 2.2e-15
.ends qdiv
