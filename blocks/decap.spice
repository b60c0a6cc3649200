* Supply decoupling

.subckt decap vdda vssa vddd vssd

* hold vdda for the core, pump and bias
* The capacitors are MIM alone. With nfet or pfet MOS capacitors beside them the oscillator decks at
* ff_1v89_m40C found no operating point and fell back to a transient operating point of over 8 minutes.
xmim_a1 vdda vssa sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ 100 pF, over the core and pump
xmim_a2 vdda vssa sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ as above
xmim_a3 vdda vssa sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ as above

* hold vddd for the dividers, gate and lane buffers
xmim_d1 vddd vssd sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ 100 pF, over the dividers and lanes
xmim_d2 vddd vssd sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ as above
xmim_d3 vddd vssd sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5 $ as above

.ends decap
