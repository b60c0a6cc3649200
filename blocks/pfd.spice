* Phase-frequency detector

.subckt pfd ref fb rst up upb dn dnb vddd vssd

* clock the two flip-flops
xflop_up ref vddd reset_b vssd vssd vddd vddd up_q sky130_fd_sc_hd__dfrtp_1 $ kit cell
xflop_dn fb vddd reset_b vssd vssd vddd vddd dn_q sky130_fd_sc_hd__dfrtp_1 $ kit cell

* clear both when both are high or rst is asserted
xclear_pu_up clear_p up_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ AOI21, near equal rise and fall
xclear_pu_dn clear_p dn_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xclear_pu_rst clear_b rst clear_p vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xclear_pd_up clear_b up_q clear_n vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the single rst device
xclear_pd_dn clear_n dn_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xclear_pd_rst clear_b rst vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ rst path is static

* delay the clear
* Only the fast corner needs this pair. It takes the overlap from 160 to 205 ps at ff and from 310
* to 380 ps at ss, where the limit is 450 ps.
xdelay1_p delay_1 clear_b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the added delay, about 45 ps at ff
xdelay1_n delay_1 clear_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdelay2_p reset_b delay_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xdelay2_n reset_b delay_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* buffer up and upb
xup_inv1_p up_a up_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the flip-flop output
xup_inv1_n up_a up_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xup_inv2_p up up_a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pump driver, about 5 fF
xup_inv2_n up up_a vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xup_inv3_p up_c up_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as inv1
xup_inv3_n up_c up_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xup_pass_p upb vssd up_c vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, stands in for the second inverter, drives a pump driver and a timer
xup_pass_n upb vddd up_c vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* buffer dn and dnb
xdn_inv1_p dn_a dn_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the flip-flop output
xdn_inv1_n dn_a dn_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdn_inv2_p dn dn_a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one pump driver, about 5 fF
xdn_inv2_n dn dn_a vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xdn_inv3_p dn_c dn_q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as inv1
xdn_inv3_n dn_c dn_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdn_pass_p dnb vssd dn_c vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, stands in for the second inverter, drives a pump driver and a timer
xdn_pass_n dnb vddd dn_c vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

.ends pfd
