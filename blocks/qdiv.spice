* quadrature divide-by-2

.subckt qdiv ckp ckn rst i q ib qb vddd vssd

* Stage A toggles on ckp (ap) and stage B samples it on ckn (bp). The complement rail
* is rebuilt every cycle from B, so a lost state corrects itself in one period: an
* samples bp on ckp and bn samples an on ckn. The sampling flops have no input stage and
* take the previous Z node directly, because that node is held for the whole of their
* evaluation phase. This keeps each half-period path to two stages.

* invert the reset
xrstin rstb rst vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrstip rstb rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges

* stage A, I rail
xap1p apa apz vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ toggle input, small to keep the Z load down
xap1c apx ckp apa vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to the input PMOS, X has a full period
xap1n apx apz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the PMOS, toggle input
xap2p apy ckp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharges Y within the half period at ss
xap2c apy ckp apb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xap2x apb apx vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xap3p apz apy vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sets the slow edge of Z, the half-period path
xap3c apz ckp apc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xap3y apc apy vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xapset apz rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low
xappad apz vssd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load

* stage B, Q rail
xbp2p bpy ckn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharges Y within the half period at ss
xbp2c bpy ckn bpb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xbp2x bpb apz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xbp3p bpz bpy vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sets the slow edge of Z, the half-period path
xbp3c bpz ckn bpc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xbp3y bpc bpy vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xbpset bpz rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low
xbppad bpz vssd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load

* stage A, Ib rail
xan2p any ckp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharges Y within the half period at ss
xan2c any ckp anb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xan2x anb bpz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xan3p anz any vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sets the slow edge of Z, the half-period path
xan3c anz ckp anc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xan3y anc any vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xanpad anz vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load
xanset anz rst vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low

* stage B, Qb rail
xbn2p bny ckn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharges Y within the half period at ss
xbn2c bny ckn bnb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xbn2x bnb anz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xbn3p bnz bny vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sets the slow edge of Z, the half-period path
xbn3c bnz ckn bnc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xbn3y bnc bny vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xbnpad bnz vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load
xbnset bnz rst vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low

* buffer the four phases
xaptn apt apz vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on Z
xaptp apt apz vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xapun apu apt vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ taper of three
xapup apu apt vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges
xapon i apu vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives 10 fF of outgate and the div16 input
xapop i apu vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the NMOS for equal edges
xbptn bpt bpz vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on Z
xbptp bpt bpz vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xbpun bpu bpt vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ taper of three
xbpup bpu bpt vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges
xbpon q bpu vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives 10 fF of outgate and the div16 input
xbpop q bpu vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the NMOS for equal edges
xantn ant anz vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on Z
xantp ant anz vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xanun anu ant vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ taper of three
xanup anu ant vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges
xanon ib anu vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives 10 fF of outgate and the div16 input
xanop ib anu vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the NMOS for equal edges
xbntn bnt bnz vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on Z
xbntp bnt bnz vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xbnun bnu bnt vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ taper of three
xbnup bnu bnt vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges
xbnon qb bnu vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives 10 fF of outgate and the div16 input
xbnop qb bnu vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the NMOS for equal edges

* Dummy loads give every Z node and every output the same load as the busiest one,
* to hold the four spacings equal. Z of ap carries its own toggle input, bn feeds no
* sampling flop, and i carries the div16 input. The toggle input is copied with its
* clock device held off, because during a Z edge the real one is off as well.
xdz0p dz0a bpz vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the toggle input
xdz0c dz0x vddd dz0a vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of its clock device, off
xdz0n dz0x bpz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of the toggle input
xdz1p dz1a anz vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the toggle input
xdz1c dz1x vddd dz1a vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of its clock device, off
xdz1n dz1x anz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of the toggle input
xdz2p dz2a bnz vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the toggle input
xdz2c dz2x vddd dz2a vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of its clock device, off
xdz2n dz2x bnz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of the toggle input
xdx dxd bnz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ copy of a sampling input, drain left open like the real one
xdc vddd ckn vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ balances the toggle clock gate on ckp, trimmed for equal edges
xdlqn dlqo q vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the div16 input
xdlqp dlqo q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xdmqn dmqo dlqo vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ copy of the div16 clock buffer
xdmqp dmqo dlqo vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges
xdlibn dlibo ib vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the div16 input
xdlibp dlibo ib vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xdmibn dmibo dlibo vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ copy of the div16 clock buffer
xdmibp dmibo dlibo vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges
xdlqbn dlqbo qb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the div16 input
xdlqbp dlqbo qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xdmqbn dmqbo dlqbo vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ copy of the div16 clock buffer
xdmqbp dmqbo dlqbo vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the NMOS for equal edges

.ends qdiv
