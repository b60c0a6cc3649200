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
xstn master_n ck slave vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave gate
xstp master_n ckb slave vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pairs with stn
xson q slave vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives an inverter and a NOR, about 5 fF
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
xon en hold vssd vssd sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ drives the gate input, a NOR and an inverter, about 10 fF
xop en hold vddd vddd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ twice wn

* hold it with a clocked NAND so that the clear also holds it
xkp hold_p en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkclr hold_p clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkopen hold open hold_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkopenb hold open_n hold_n1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkn hold_n1 en hold_n2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xkclrn hold_n2 clear_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

.ends outgate_latch

.subckt outgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vddd vssd

* buffer the reference
* ref_late_n opens the I and Q reference latch only once ref_buf has fallen, so that
* pass_iq never sees its enable move while ref_buf is high.
xcrn ref_n ref vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ keeps the load on ref near 2 fF
xcrp ref_n ref vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2.5 times wn
xcrbn ref_buf ref_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ drives three latch and flop clocks, an inverter and a gate
xcrbp ref_buf ref_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 times wn
xcrln ref_late_n ref_buf vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one latch clock
xcrlp ref_late_n ref_buf vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, one latch clock

* clear the PLL side in power-down and whenever the oscillator is stopped
xrunn run_n run vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrunp run_n run vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xpclrna pll_clear_n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ clears three flops and four latches within 100 ps
xpclrnb pll_clear_n run_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ clears three flops and four latches within 100 ps
xpclrpa pll_clear_n pd pclr_stack vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears three flops and four latches within 100 ps
xpclrpb pclr_stack run_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clears three flops and four latches within 100 ps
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
xpiana pll_idle_sync pll_sync1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpianb pll_idle_sync pll_sync2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpianc pll_idle_sync pll_sync2q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpiapa pll_idle_sync pll_sync1 pia_stack1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpiapb pia_stack1 pll_sync2 pia_stack2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpiapc pia_stack2 pll_sync2q vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
xpien0 pll_idle_en en_i vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpien1 pll_idle_en en_q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpien2 pll_idle_en en_ib vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpien3 pll_idle_en en_qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xpiep0 pll_idle_en en_i pie_stack1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four in series, static
xpiep1 pie_stack1 en_q pie_stack2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four in series, static
xpiep2 pie_stack2 en_ib pie_stack3 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four in series, static
xpiep3 pie_stack3 en_qb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four in series, static
xrreqna ref_request_n bypass rreq_stack1 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqnb rreq_stack1 pll_idle_sync rreq_stack2 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqnc rreq_stack2 pll_idle_en vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xrreqpa ref_request_n bypass vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqpb ref_request_n pll_idle_sync vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqpc ref_request_n pll_idle_en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqbn ref_request ref_request_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xrreqbp ref_request ref_request_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static

* synchronise the PLL request on Q, then on I and on Q again
* The flops take the phases as their clocks, without a local inverter, so that the I and Q
* flops settle early enough at cold ss. The dummies give I and Ib the clock load of the
* second Q flop, so qdiv still sees four equal loads.
xpsync1 pll_request q qb pll_clear_n pll_sync1 vddd vssd outgate_dff
xpsync2 pll_sync1 i ib pll_clear_n pll_sync2 vddd vssd outgate_dff
xpsync2q pll_sync1 q qb pll_clear_n pll_sync2q vddd vssd outgate_dff
xdin vssd i vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ dummy, the NMOS gates of one flop clock input
xdip vddd i vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ dummy, the PMOS gates of one flop clock input
xdibn vssd ib vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ dummy, the NMOS gates of one flop clock input
xdibp vddd ib vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ dummy, the PMOS gates of one flop clock input
xs2bn pll_sync2_n pll_sync2 vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ drives a latch input, settles before the latch opens
xs2bp pll_sync2_n pll_sync2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ twice wn
xs2qbn pll_sync2q_n pll_sync2q vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ drives a latch input, settles before the latch opens
xs2qbp pll_sync2q_n pll_sync2q vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ twice wn

* pass each enable while its own clock is low
* The Ib and Qb latches take the I and Q enables rather than the Q and Ib ones. At cold ss
* a latch takes longer than the 100 ps between adjacent phases.
xeni pll_sync2_n ib i pll_clear_n en_i vddd vssd outgate_latch
xenq pll_sync2q_n qb q pll_clear_n en_q vddd vssd outgate_latch
xenib en_i_n i ib pll_clear_n en_ib vddd vssd outgate_latch
xenqb en_q_n q qb pll_clear_n en_qb vddd vssd outgate_latch
xeibn en_i_n en_i vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ drives a latch input, settles before the latch opens
xeibp en_i_n en_i vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ twice wn
xeqbn en_q_n en_q vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ drives a latch input, settles before the latch opens
xeqbp en_q_n en_q vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ twice wn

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
xginc gi_stack i vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, about 9 fF of the phase load with pc
xgipc gate_i i vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the rise of gate against the stacked fall
xgipe gate_i en_i vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed
xgqne gate_q en_q gq_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xgqnc gq_stack q vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, about 9 fF of the phase load with pc
xgqpc gate_q q vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the rise of gate against the stacked fall
xgqpe gate_q en_q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed
xgibne gate_ib en_ib gib_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xgibnc gib_stack ib vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, about 9 fF of the phase load with pc
xgibpc gate_ib ib vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the rise of gate against the stacked fall
xgibpe gate_ib en_ib vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed
xgqbne gate_qb en_qb gqb_stack vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ enable, same width as the clock device
xgqbnc gqb_stack qb vssd vssd sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ clock input, about 9 fF of the phase load with pc
xgqbpc gate_qb qb vddd vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ sets the rise of gate against the stacked fall
xgqbpe gate_qb en_qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the gate high while closed

* gate the reference, one gate for I and Q and one for Ib and Qb
xpsiqna pass_iq ref_buf psiq_stack vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives two mux inputs, 20 fF
xpsiqnb psiq_stack ref_en_p vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same width as the stacked device
xpsiqpa pass_iq ref_buf vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds the pass node against the kick of the mux outputs
xpsiqpb pass_iq ref_en_p vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds the pass node against the kick of the mux outputs
xpsibqbna pass_ibqb ref_n psibqb_stack vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives two mux inputs, 20 fF
xpsibqbnb psibqb_stack ref_en_n vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same width as the stacked device
xpsibqbpa pass_ibqb ref_n vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds the pass node against the kick of the mux outputs
xpsibqbpb pass_ibqb ref_en_n vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds the pass node against the kick of the mux outputs

* merge and drive the lane row
* The reference device sits next to ground, so the shared pass node is kicked only through
* the small reference PMOS. The stacks are low-Vt because a regular stack falls late at the
* fast corner at 1.71 V and 125 C and stretches the lane pulses there.
xoina oi gate_i oi_stack vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ drives four lane inputs and 20 fF of wire
xoinb oi_stack pass_iq vssd vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ same width as the stacked device
xoipa oi pass_iq vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ reference edges only, rise within 0.5 ns at cold ss
xoipb oi gate_i vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ sets the duty cycle with the stack width
xoqna oq gate_q oq_stack vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ drives four lane inputs and 20 fF of wire
xoqnb oq_stack pass_iq vssd vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ same width as the stacked device
xoqpa oq pass_iq vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ reference edges only, rise within 0.5 ns at cold ss
xoqpb oq gate_q vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ sets the duty cycle with the stack width
xoibna oib gate_ib oib_stack vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ drives four lane inputs and 20 fF of wire
xoibnb oib_stack pass_ibqb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ same width as the stacked device
xoibpa oib pass_ibqb vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ reference edges only, rise within 0.5 ns at cold ss
xoibpb oib gate_ib vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ sets the duty cycle with the stack width
xoqbna oqb gate_qb oqb_stack vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ drives four lane inputs and 20 fF of wire
xoqbnb oqb_stack pass_ibqb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ same width as the stacked device
xoqbpa oqb pass_ibqb vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ reference edges only, rise within 0.5 ns at cold ss
xoqbpb oqb gate_qb vddd vddd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58  $ sets the duty cycle with the stack width

.ends outgate
