* FET subcircuits in the kit's form, for the I/Q budget tests

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.model nshort_model nmos level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pshort_model pmos level = 54
.ends sky130_fd_pr__pfet_01v8

* a delvto that is not linear in the draw
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
+ delvto = {(sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult))**2}
.model nlowvt_model nmos level = 54
.ends sky130_fd_pr__nfet_01v8_lvt
