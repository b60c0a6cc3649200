noise_plot: kit nfet with a kit resistor load, writes the test fixture noise_plot.raw

* Generated fixture: run `cd tests/cases && ngspice -b noise_plot.sp` to write noise_plot.raw again.
* The test reads the device names exactly as ngspice 45 writes them, so never edit the raw file by hand.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
vin in 0 dc 0.7 ac 1
xr1 vdd out 0 sky130_fd_pr__res_high_po w=0.35 l=5
xm1 out in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

.control
set filetype=ascii
noise v(out) vin dec 1 1e4 1e8 1
setplot previous
write noise_plot.raw
.endc
.end
