* Loop filter

.subckt loop_filter vtune vssa

* set the zero
xzero_res vtune zero vssa sky130_fd_pr__res_high_po w=1 l=24.3 $ R 8.27 kOhm for Kvco 276 MHz/V, width shared with the bias units so Icp*R tracks
xc1 zero vssa sky130_fd_pr__cap_mim_m3_1 w=161.4 l=161.4 $ C1 52.2 pF, zero at 370 kHz

* set the pole
* C2 takes 0.6 pF of MIM. The varactors add 0.78 pF at vtune, the pump 0.08 pF and the wire
* 0.04 pF, which makes 1.5 pF in all and puts the pole near 13 MHz.
xc2 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 $ C2 0.6 pF of MIM

* Both MIMs have their bottom plate (c1) on vssa, so the bottom-plate parasitic (about 0.04 fF/um2,
* 1 pF under C1 and 12 fF under C2) lies between vssa and the substrate and loads no node of the loop.

.ends loop_filter
