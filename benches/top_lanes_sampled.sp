* lane loads with a kit sampler on every lane
rw_clk_i0 clk_i0 clk_i0_far 20
cwn_clk_i0 clk_i0 vssd 12.5f
cwf_clk_i0 clk_i0_far vssd 12.5f
xs_clk_i0 clk_i0_far vssd vssd vddd vddd clk_i0_s sky130_fd_sc_hd__clkinv_16
cs_clk_i0 clk_i0_far vssd 2.3f
rw_clk_i1 clk_i1 clk_i1_far 20
cwn_clk_i1 clk_i1 vssd 12.5f
cwf_clk_i1 clk_i1_far vssd 12.5f
xs_clk_i1 clk_i1_far vssd vssd vddd vddd clk_i1_s sky130_fd_sc_hd__clkinv_16
cs_clk_i1 clk_i1_far vssd 2.3f
rw_clk_i2 clk_i2 clk_i2_far 20
cwn_clk_i2 clk_i2 vssd 12.5f
cwf_clk_i2 clk_i2_far vssd 12.5f
xs_clk_i2 clk_i2_far vssd vssd vddd vddd clk_i2_s sky130_fd_sc_hd__clkinv_16
cs_clk_i2 clk_i2_far vssd 2.3f
rw_clk_i3 clk_i3 clk_i3_far 20
cwn_clk_i3 clk_i3 vssd 12.5f
cwf_clk_i3 clk_i3_far vssd 12.5f
xs_clk_i3 clk_i3_far vssd vssd vddd vddd clk_i3_s sky130_fd_sc_hd__clkinv_16
cs_clk_i3 clk_i3_far vssd 2.3f
rw_clk_q0 clk_q0 clk_q0_far 20
cwn_clk_q0 clk_q0 vssd 12.5f
cwf_clk_q0 clk_q0_far vssd 12.5f
xs_clk_q0 clk_q0_far vssd vssd vddd vddd clk_q0_s sky130_fd_sc_hd__clkinv_16
cs_clk_q0 clk_q0_far vssd 2.3f
rw_clk_q1 clk_q1 clk_q1_far 20
cwn_clk_q1 clk_q1 vssd 12.5f
cwf_clk_q1 clk_q1_far vssd 12.5f
xs_clk_q1 clk_q1_far vssd vssd vddd vddd clk_q1_s sky130_fd_sc_hd__clkinv_16
cs_clk_q1 clk_q1_far vssd 2.3f
rw_clk_q2 clk_q2 clk_q2_far 20
cwn_clk_q2 clk_q2 vssd 12.5f
cwf_clk_q2 clk_q2_far vssd 12.5f
xs_clk_q2 clk_q2_far vssd vssd vddd vddd clk_q2_s sky130_fd_sc_hd__clkinv_16
cs_clk_q2 clk_q2_far vssd 2.3f
rw_clk_q3 clk_q3 clk_q3_far 20
cwn_clk_q3 clk_q3 vssd 12.5f
cwf_clk_q3 clk_q3_far vssd 12.5f
xs_clk_q3 clk_q3_far vssd vssd vddd vddd clk_q3_s sky130_fd_sc_hd__clkinv_16
cs_clk_q3 clk_q3_far vssd 2.3f
rw_clk_ib0 clk_ib0 clk_ib0_far 20
cwn_clk_ib0 clk_ib0 vssd 12.5f
cwf_clk_ib0 clk_ib0_far vssd 12.5f
xs_clk_ib0 clk_ib0_far vssd vssd vddd vddd clk_ib0_s sky130_fd_sc_hd__clkinv_16
cs_clk_ib0 clk_ib0_far vssd 2.3f
rw_clk_ib1 clk_ib1 clk_ib1_far 20
cwn_clk_ib1 clk_ib1 vssd 12.5f
cwf_clk_ib1 clk_ib1_far vssd 12.5f
xs_clk_ib1 clk_ib1_far vssd vssd vddd vddd clk_ib1_s sky130_fd_sc_hd__clkinv_16
cs_clk_ib1 clk_ib1_far vssd 2.3f
rw_clk_ib2 clk_ib2 clk_ib2_far 20
cwn_clk_ib2 clk_ib2 vssd 12.5f
cwf_clk_ib2 clk_ib2_far vssd 12.5f
xs_clk_ib2 clk_ib2_far vssd vssd vddd vddd clk_ib2_s sky130_fd_sc_hd__clkinv_16
cs_clk_ib2 clk_ib2_far vssd 2.3f
rw_clk_ib3 clk_ib3 clk_ib3_far 20
cwn_clk_ib3 clk_ib3 vssd 12.5f
cwf_clk_ib3 clk_ib3_far vssd 12.5f
xs_clk_ib3 clk_ib3_far vssd vssd vddd vddd clk_ib3_s sky130_fd_sc_hd__clkinv_16
cs_clk_ib3 clk_ib3_far vssd 2.3f
rw_clk_qb0 clk_qb0 clk_qb0_far 20
cwn_clk_qb0 clk_qb0 vssd 12.5f
cwf_clk_qb0 clk_qb0_far vssd 12.5f
xs_clk_qb0 clk_qb0_far vssd vssd vddd vddd clk_qb0_s sky130_fd_sc_hd__clkinv_16
cs_clk_qb0 clk_qb0_far vssd 2.3f
rw_clk_qb1 clk_qb1 clk_qb1_far 20
cwn_clk_qb1 clk_qb1 vssd 12.5f
cwf_clk_qb1 clk_qb1_far vssd 12.5f
xs_clk_qb1 clk_qb1_far vssd vssd vddd vddd clk_qb1_s sky130_fd_sc_hd__clkinv_16
cs_clk_qb1 clk_qb1_far vssd 2.3f
rw_clk_qb2 clk_qb2 clk_qb2_far 20
cwn_clk_qb2 clk_qb2 vssd 12.5f
cwf_clk_qb2 clk_qb2_far vssd 12.5f
xs_clk_qb2 clk_qb2_far vssd vssd vddd vddd clk_qb2_s sky130_fd_sc_hd__clkinv_16
cs_clk_qb2 clk_qb2_far vssd 2.3f
rw_clk_qb3 clk_qb3 clk_qb3_far 20
cwn_clk_qb3 clk_qb3 vssd 12.5f
cwf_clk_qb3 clk_qb3_far vssd 12.5f
xs_clk_qb3 clk_qb3_far vssd vssd vddd vddd clk_qb3_s sky130_fd_sc_hd__clkinv_16
cs_clk_qb3 clk_qb3_far vssd 2.3f
