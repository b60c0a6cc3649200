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
* Only the fast corner needs this pair. With it the overlap is 224 ps at ff and 395 ps at ss, where the
* limit is 450 ps.
xdelay1_p delay_1 clear_b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the added delay, about 45 ps at ff
xdelay1_n delay_1 clear_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdelay2_p reset_b delay_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xdelay2_n reset_b delay_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* drive up and upb
* Both lines end in the same inverter, so a wire load delays up and upb alike. The pass gate on the up
* side stands in for up_second. The lines cross within 5 ps at the start of a pulse and 15 ps at its end.
xup_first_p up_a up_q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only load on the flip-flop output besides the clear gate
xup_first_n up_a up_q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xup_pass_p up_c vssd up_a vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the delay of up_second
xup_pass_n up_c vddd up_a vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xup_second_p up_d up_a vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider than up_first, aligns upb with up
xup_second_n up_d up_a vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
xup_out_p up up_c vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 25 fF of line with 70 ps edges at ss
xup_out_n up up_c vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above
xup_outb_p upb up_d vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as up_out
xup_outb_n upb up_d vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above

* drive dn and dnb
xdn_first_p dn_a dn_q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only load on the flip-flop output besides the clear gate
xdn_first_n dn_a dn_q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xdn_pass_p dn_c vssd dn_a vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the delay of dn_second
xdn_pass_n dn_c vddd dn_a vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xdn_second_p dn_d dn_a vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider than dn_first, aligns dnb with dn
xdn_second_n dn_d dn_a vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
xdn_out_p dn dn_c vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 25 fF of line with 70 ps edges at ss
xdn_out_n dn dn_c vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above
xdn_outb_p dnb dn_d vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as dn_out
xdn_outb_n dnb dn_d vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above

.ends pfd
