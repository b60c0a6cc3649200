* div16 input as the i phase sees it

* The divide-by-16's first two inverters. The whole of div16 with the output gate in one
* deck finds no operating point at ff_1v89_m40C, and its fb and cclk are read in the drive deck.
.subckt div16_input clk vddd vssd
xinn ck1 clk vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp ck1 clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2n ck2 ck1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xck2p ck2 ck1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends div16_input
