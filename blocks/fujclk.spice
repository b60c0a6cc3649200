* fujclk top

.subckt fujclk ref clk_i0 clk_i1 clk_i2 clk_i3 clk_q0 clk_q1 clk_q2 clk_q3
+ clk_ib0 clk_ib1 clk_ib2 clk_ib3 clk_qb0 clk_qb1 clk_qb2 clk_qb3
+ tank_p tank_n tank_ct tail_top tail_bot
+ band0 band1 band2 band3 tail0 tail1 tail2 icp0 icp1 hold preset arm late_clr pfd_rst div_rst gate_en bypass pd
+ amp_ok amp_high late fb cclk vdda vssa vddd vssd

* centre tap to the analog supply
rct tank_ct vdda 0.05

* oscillator, clock buffers and peak detector
xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank ipk_ref
+ ckp ckn amp_ok amp_high vdda vssa vddd vssd vco

* dividers
xqdiv ckp ckn pd i q ib qb vddd vssd qdiv
xdiv i div_rst pd fb cclk vddd vssd div16

* detector, pump, filter and bias
xpfd ref fb pfd_rst up upb dn dnb vddd vssd pfd
xcp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa cp
xfilter vtune vssa loop_filter
xbias pd icp_ref ipk_ref vbank vdda vssa bias

* supply decoupling
xdecap vdda vssa vddd vssd decap

* output gate
xgate i q ib qb ref gate_en bypass amp_ok pd oi oq oib oqb vddd vssd outgate

* lane buffers, four phases by four lanes
xlane_i0 oi clk_i0 vddd vssd lane_buf
xlane_i1 oi clk_i1 vddd vssd lane_buf
xlane_i2 oi clk_i2 vddd vssd lane_buf
xlane_i3 oi clk_i3 vddd vssd lane_buf
xlane_q0 oq clk_q0 vddd vssd lane_buf
xlane_q1 oq clk_q1 vddd vssd lane_buf
xlane_q2 oq clk_q2 vddd vssd lane_buf
xlane_q3 oq clk_q3 vddd vssd lane_buf
xlane_ib0 oib clk_ib0 vddd vssd lane_buf
xlane_ib1 oib clk_ib1 vddd vssd lane_buf
xlane_ib2 oib clk_ib2 vddd vssd lane_buf
xlane_ib3 oib clk_ib3 vddd vssd lane_buf
xlane_qb0 oqb clk_qb0 vddd vssd lane_buf
xlane_qb1 oqb clk_qb1 vddd vssd lane_buf
xlane_qb2 oqb clk_qb2 vddd vssd lane_buf
xlane_qb3 oqb clk_qb3 vddd vssd lane_buf

* estimated wire loads
* 150 um of clock wire on each divider phase, 0.1 fF/um
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f
* 300 um of feedback and logic clock routing to the detector corner
cw_fb fb vssd 30f
cw_cclk cclk vssd 30f
* 300 um of pump flag and its clear to the logic
cw_late late vssd 30f
cw_late_clr late_clr vssd 30f
* 200 um of detector outputs to the pump
cw_up up vssd 20f
cw_upb upb vssd 20f
cw_dn dn vssd 20f
cw_dnb dnb vssd 20f
* 300 um of tuning line to the varactors, shielded
cw_vtune vtune vssa 40f
* 200 um each of gate outputs to the lane buffer row
cw_oi oi vssd 20f
cw_oq oq vssd 20f
cw_oib oib vssd 20f
cw_oqb oqb vssd 20f
* 400 um of reference routing to the detector and the gate
cw_ref ref vssd 40f
* qdiv's drawn wire budget, an estimate until its layout is drawn (benches/qdiv_wire.spice)
xqdiv_wire xqdiv.apz xqdiv.bpz xqdiv.anz xqdiv.bnz xqdiv.apy xqdiv.bpy xqdiv.any xqdiv.bny
+ xqdiv.apt xqdiv.bpt xqdiv.ant xqdiv.bnt xqdiv.apu xqdiv.bpu xqdiv.anu xqdiv.bnu ckp ckn vssd qdiv_wire
.ends fujclk
