* lane clock buffer

.subckt lane_buf in out vddd vssd

* buffer the gate output
x1n mid in vssd vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 4.5 fF on the gate output, fanout 2.8 into the driver
x1p mid in vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2.2 times wn, sets the lane duty cycle with the driver

* drive 40 fF of sampler and 25 fF of wire
x2n out mid vssd vssd sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ fall of about 75 ps into 65 fF at typical; narrow so that the first pulse after the gate opens keeps 180 ps at ss on the real dividers
x2p out mid vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=16.16 ps=16.16 nf=2  $ 2.3 times wn, rise of 80 ps, the most the 14 mW budget leaves

.ends lane_buf
