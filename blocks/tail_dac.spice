* tail resistor dac

.subckt tail_dac tail t0 t1 t2 vdda vssa
* vdda is not used here, the port stays for the fixed interface.

* series leg inside the resonant loop
* It sets the tail filter's Q near 2.4 with the coil, so that the filter spans 2 f0 over the band and
* the corners, and it carries the full core current.
xrq tail filter sky130_fd_pr__res_generic_po w=8 l=5 $ 30 Ohm

* second-harmonic bypass
* The filter node must be an AC ground at 2 f0, so that the coil resonates with the common-source
* capacitance instead of the legs below. Its series resonance with the coil, near 1.8 GHz, is
* damped by xrq.
xcb filter vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.1 pF, 3 Ohm at 10 GHz

* common leg
xr0 filter mid vssa sky130_fd_pr__res_high_po w=10 l=1.0 $ 71 Ohm, compresses the current steps at the top codes

* binary legs, code 0 opens every leg and stops the core
xr1 mid d1 vssa sky130_fd_pr__res_high_po w=2 l=2.1 $ 540 Ohm, 1.5 mA at code 1 at tt
xs1 d1 t0 vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ Ron about 5 % of its leg
xr2 mid d2 vssa sky130_fd_pr__res_high_po w=4 l=2.1 $ 270 Ohm
xs2 d2 t1 vssa vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ twice xs1
xr3 mid d3 vssa sky130_fd_pr__res_high_po w=8 l=2.1 $ 135 Ohm, code 7 keeps 3.8 mA at ss
xs3 d3 t2 vssa vssa sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=15.66 as=15.66 pd=113.2 ps=113.2 $ twice xs2
.ends tail_dac
