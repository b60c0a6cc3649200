* Oscillator fixtures of the model fits

.include $ROOT/benches/qdiv_wire.spice

* oscillator with qdiv, its dividers left out
.subckt model_osc_fixture band0 band1 band2 band3 tail0 tail1 tail2 vtune divide ckp tank_p amp_ok amp_high
+ i pd vddd vssd

* supplies through the package
xpackage_a vdda_pin vdda package
xpackage_d vddd_pin vddd package
vdda vdda_pin 0 {vdd}
vddd vddd_pin 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* coils, centre tap and start-up kick
xtank tank_p tank_n tank_ct tank_coil q=10
xtail tail_top tail_bot tail_coil
rct tank_ct vdda 0.05
ikick tank_n tank_p pulse(0 3m 0.2n 20p 20p 100p 1)

* codes from logic drivers
rband0 band0 band0_in 1k
rband1 band1 band1_in 1k
rband2 band2 band2_in 1k
rband3 band3 band3_in 1k
rtail0 tail0 tail0_in 1k
rtail1 tail1 tail1_in 1k
rtail2 tail2 tail2_in 1k

* start in power-down at the fast corner
* With the buffers and dividers running, the operating point at ff_1v89_m40C finds no defined
* state for the divider flops, so there the fixture powers up from pd (pd_start is vdd).
vpd pd 0 pwl(0 {pd_start} 0.1n {pd_start} 0.15n 0)

* hold qdiv in reset unless divide is high
* Its input load stays, and a fit of the oscillator alone then runs about three times faster.
xdivide_n qdiv_rst divide vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdivide_p qdiv_rst divide vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bias block with a resistor for the pump's reference
xbias pd icp_ref ipk_ref vbank vdda vssa bias
rcp_ref icp_ref vdda 20k

* oscillator and quadrature divider
xvco tank_p tank_n tail_top tail_bot vtune band0_in band1_in band2_in band3_in tail0_in tail1_in tail2_in pd vbank
+ ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd vco
xqdiv ckp ckn qdiv_rst i q ib qb vddd vssd qdiv

* loads as in the top
cw_i i vssd 25f
cw_q q vssd 25f
cw_ib ib vssd 25f
cw_qb qb vssd 25f
cl_ok amp_ok vssd 10f
cl_high amp_high vssd 10f

* qdiv's drawn wire budget, an estimate until its layout is drawn
xqdiv_wire xqdiv.apz xqdiv.bpz xqdiv.anz xqdiv.bnz xqdiv.apy xqdiv.bpy xqdiv.any xqdiv.bny
+ xqdiv.apt xqdiv.bpt xqdiv.ant xqdiv.bnt xqdiv.apu xqdiv.bpu xqdiv.anu xqdiv.bnu ckp ckn vssd qdiv_wire
.ends model_osc_fixture

* oscillator with both dividers and the detector's fb input
* Only the divider deck runs qdiv, so div16 and its load are placed in this fixture alone. Held in
* reset they still doubled the load time of every other oscillator deck.
.subckt model_div_fixture band0 band1 band2 band3 tail0 tail1 tail2 vtune div_rst divide fb cclk ckp
+ tank_p amp_ok amp_high
xosc band0 band1 band2 band3 tail0 tail1 tail2 vtune divide ckp tank_p amp_ok amp_high i pd vddd vssd
+ model_osc_fixture
rdiv_rst div_rst div_rst_in 1k
xdiv i div_rst_in pd fb cclk vddd vssd div16
cw_fb fb vssd 30f
cw_cclk cclk vssd 30f
xpfd_load vssd fb vddd up upb dn dnb vddd vssd pfd
.ends model_div_fixture
