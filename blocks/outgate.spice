* four-phase output gate

.subckt outgate_dff d ck ckb clear_n q vddd vssd

* pass d to the master while ck is low
xmtn d ckb master vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate, about 1 fF of D load
xmtp d ck master vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pairs with mtn
xmxna master_n master mx_stack vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ settles the master in under 40 ps at ss
xmxnb mx_stack clear_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clear, same stack width
xmxpa master_n master vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the stack
xmxpb master_n clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clear pull-up
xmfn master master_n master_fbn vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xmfck master_fbn ck vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xmfp master master_n master_fbp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xmfckb master_fbp ckb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

* pass the master to the slave while ck is high
xstn master_n ck slave vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave gate, clock to q 105 ps at ss
xstp master_n ckb slave vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pairs with stn
xson q slave vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a latch input and a NOR, about 6 fF
xsop q slave vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice wn for equal edges

* hold the slave with a clocked NAND so that the clear also holds it
xsfp slave_fbp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xsfclr slave_fbp clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xsfck slave ck slave_fbp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xsfckb slave ckb slave_fb1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xsfn slave_fb1 q slave_fb2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xsfclrn slave_fb2 clear_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

.ends outgate_dff

.subckt outgate_latch d open open_n clear_n en vddd vssd

* pass the active-low enable while open
xtn d open hold vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ passes the enable in 60 ps at ss
xtp d open_n hold vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ pairs with tn
xon en hold vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ drives the gate input, a NOR and an inverter, about 7 fF
xop en hold vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ twice wn

* hold it with a clocked NAND so that the clear also holds it
xkp hold_p en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkclr hold_p clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkopen hold open hold_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkopenb hold open_n hold_n1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkn hold_n1 en hold_n2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkclrn hold_n2 clear_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

.ends outgate_latch

.subckt outgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vddd vssd

* buffer each phase for the flop clocks
* Every phase gets the same inverter, so qdiv sees four equal loads.
xcin i_n i vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ local clock, 3 fF on each phase
xcip i_n i vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ local clock, 2.3 times wn
xcqn q_n q vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ local clock, 3 fF on each phase
xcqp q_n q vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ local clock, 2.3 times wn
xcibn ib_n ib vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ local clock, 3 fF on each phase
xcibp ib_n ib vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ local clock, 2.3 times wn
xcqbn qb_n qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ local clock, 3 fF on each phase
xcqbp qb_n qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ local clock, 2.3 times wn

* buffer the reference
* ref_late_n opens the I and Q reference latch only once ref_buf has fallen, so that
* pass_i and pass_q never see their enable move while ref_buf is high.
xcrn ref_n ref vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ keeps the load on ref near 2 fF
xcrp ref_n ref vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2.5 times wn
xcrbn ref_buf ref_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ drives three latch and flop clocks and two gates
xcrbp ref_buf ref_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 times wn
xcrln ref_late_n ref_buf vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one latch clock
xcrlp ref_late_n ref_buf vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, one latch clock

* clear the PLL side in power-down and whenever the oscillator is stopped
xrunn run_n run vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrunp run_n run vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xpclrna pll_clear_n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ clears nine flops and latches within 100 ps
xpclrnb pll_clear_n run_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ clears nine flops and latches within 100 ps
xpclrpa pll_clear_n pd pclr_stack vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears nine flops and latches within 100 ps
xpclrpb pclr_stack run_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears nine flops and latches within 100 ps
xpdn pd_n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpdp pd_n pd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static

* request one side only while the other is idle
xbypn bypass_n bypass vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xbypp bypass_n bypass vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrina ref_idle ref_sync vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrinb ref_idle ref_en_p vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrinc ref_idle ref_en_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xripa ref_idle ref_sync ri_stack1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xripb ri_stack1 ref_en_p ri_stack2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xripc ri_stack2 ref_en_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpreqna pll_request_n gate_en preq_stack1 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum, static
xpreqnb preq_stack1 bypass_n preq_stack2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum, static
xpreqnc preq_stack2 ref_idle vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ minimum, static
xpreqpa pll_request_n gate_en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpreqpb pll_request_n bypass_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpreqpc pll_request_n ref_idle vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpreqbn pll_request pll_request_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpreqbp pll_request pll_request_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xpiana pll_idle_a pll_sync1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpianb pll_idle_a pll_sync2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpianc pll_idle_a pll_sync2q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpiapa pll_idle_a pll_sync1 pia_stack1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpiapb pia_stack1 pll_sync2 pia_stack2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpiapc pia_stack2 pll_sync2q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpicna pll_idle_c en_i vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpicnb pll_idle_c en_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpicpa pll_idle_c en_i pic_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xpicpb pic_stack en_q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xpibna pll_idle_b en_ib vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpibnb pll_idle_b en_qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpibpa pll_idle_b en_ib pib_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xpibpb pib_stack en_qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqna ref_request_n bypass rreq_stack1 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqnb rreq_stack1 pll_idle_a rreq_stack2 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqnc rreq_stack2 pll_idle_b rreq_stack3 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqnd rreq_stack3 pll_idle_c vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqpa ref_request_n bypass vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqpb ref_request_n pll_idle_a vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqpc ref_request_n pll_idle_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqpd ref_request_n pll_idle_c vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqbn ref_request ref_request_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqbp ref_request ref_request_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static

* synchronise the PLL request on Q, then on I and on Q again
* The split second stage hands the I and Q latches their enable well before they open.
xpsync1 pll_request qb_n q_n pll_clear_n pll_sync1 vddd vssd outgate_dff
xpsync2 pll_sync1 ib_n i_n pll_clear_n pll_sync2 vddd vssd outgate_dff
xpsync2q pll_sync1 qb_n q_n pll_clear_n pll_sync2q vddd vssd outgate_dff
xs2bn pll_sync2_n pll_sync2 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a latch input, settles before the latch opens
xs2bp pll_sync2_n pll_sync2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a latch input, settles before the latch opens
xs2qbn pll_sync2q_n pll_sync2q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a latch input, settles before the latch opens
xs2qbp pll_sync2q_n pll_sync2q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a latch input, settles before the latch opens

* pass each enable while its own clock is low
* The Ib and Qb latches take the I and Q enables rather than the Q and Ib ones. At the slow
* corner a latch takes longer than the 100 ps between adjacent phases.
xeni pll_sync2_n ib i pll_clear_n en_i vddd vssd outgate_latch
xenq pll_sync2q_n qb q pll_clear_n en_q vddd vssd outgate_latch
xenib en_i_n i ib pll_clear_n en_ib vddd vssd outgate_latch
xenqb en_q_n q qb pll_clear_n en_qb vddd vssd outgate_latch
xeibn en_i_n en_i vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a latch input, settles before the latch opens
xeibp en_i_n en_i vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a latch input, settles before the latch opens
xeqbn en_q_n en_q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives a latch input, settles before the latch opens
xeqbp en_q_n en_q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a latch input, settles before the latch opens

* synchronise the bypass request on ref and pass it while each reference phase is low
xrsync ref_request ref_buf ref_n pd_n ref_sync vddd vssd outgate_dff
xrsbn ref_sync_n ref_sync vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 156 MHz
xrsbp ref_sync_n ref_sync vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, 156 MHz
xrenp ref_sync_n ref_late_n ref_buf pd_n ref_en_p vddd vssd outgate_latch
xrenpbn ref_en_p_n ref_en_p vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 156 MHz
xrenpbp ref_en_p_n ref_en_p vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, 156 MHz
xrenn ref_en_p_n ref_buf ref_n pd_n ref_en_n vddd vssd outgate_latch

* gate the four phases
* The clock device sits next to ground, so the stack node starts the first pulse as charged
* as in every later one.
xgine gate_i en_i gi_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xginc gi_stack i vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, with the P 7 of the 12 fF each phase puts on qdiv
xgipc gate_i i vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the duty cycle to within 5 ps at all corners
xgipe gate_i en_i vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed
xgqne gate_q en_q gq_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xgqnc gq_stack q vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, with the P 7 of the 12 fF each phase puts on qdiv
xgqpc gate_q q vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the duty cycle to within 5 ps at all corners
xgqpe gate_q en_q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed
xgibne gate_ib en_ib gib_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xgibnc gib_stack ib vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, with the P 7 of the 12 fF each phase puts on qdiv
xgibpc gate_ib ib vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the duty cycle to within 5 ps at all corners
xgibpe gate_ib en_ib vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed
xgqbne gate_qb en_qb gqb_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xgqbnc gqb_stack qb vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, with the P 7 of the 12 fF each phase puts on qdiv
xgqbpc gate_qb qb vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the duty cycle to within 5 ps at all corners
xgqbpe gate_qb en_qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed

* gate the reference, one gate a phase so that each pass node is kicked by its own output only
xpsina pass_i ref_buf psi_stack vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsinb psi_stack ref_en_p vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsipa pass_i ref_buf vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsipb pass_i ref_en_p vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsqna pass_q ref_buf psq_stack vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsqnb psq_stack ref_en_p vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsqpa pass_q ref_buf vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsqpb pass_q ref_en_p vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsibna pass_ib ref_n psib_stack vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsibnb psib_stack ref_en_n vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsibpa pass_ib ref_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsibpb pass_ib ref_en_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsqbna pass_qb ref_n psqb_stack vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsqbnb psqb_stack ref_en_n vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ reference gate, 156 MHz
xpsqbpa pass_qb ref_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz
xpsqbpb pass_qb ref_en_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference gate, 156 MHz

* merge and drive the lane row
xoina oi pass_i oi_stack vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives four lane inputs and 20 fF of wire
xoinb oi_stack gate_i vssd vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same width as the stacked device
xoipa oi pass_i vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference edges only, small to keep the load low
xoipb oi gate_i vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ rise of 55 ps into 45 fF at typical
xoqna oq pass_q oq_stack vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives four lane inputs and 20 fF of wire
xoqnb oq_stack gate_q vssd vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same width as the stacked device
xoqpa oq pass_q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference edges only, small to keep the load low
xoqpb oq gate_q vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ rise of 55 ps into 45 fF at typical
xoibna oib pass_ib oib_stack vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives four lane inputs and 20 fF of wire
xoibnb oib_stack gate_ib vssd vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same width as the stacked device
xoibpa oib pass_ib vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference edges only, small to keep the load low
xoibpb oib gate_ib vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ rise of 55 ps into 45 fF at typical
xoqbna oqb pass_qb oqb_stack vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives four lane inputs and 20 fF of wire
xoqbnb oqb_stack gate_qb vssd vssd sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same width as the stacked device
xoqbpa oqb pass_qb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference edges only, small to keep the load low
xoqbpb oqb gate_qb vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ rise of 55 ps into 45 fF at typical

.ends outgate
