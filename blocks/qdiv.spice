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
xap1p apa apz vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ toggle input, full X level by the end of the clock-low half at ss
xap1c apx ckp apa vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to the input PMOS
xap1n apx apz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the PMOS, toggle input
xap2p apy ckp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ precharges Y within the half period at 5.7 GHz at ss
xap2c apy ckp apb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xap2x apb apx vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xap3p apz apy vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ sets the slow edge of Z, the half-period path, with Z's wire and the wider t stage
xap3c apz ckp apc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xap3y apc apy vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xapset apz rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low
xappad apz vssd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load

* stage B, Q rail
xbp2p bpy ckn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ precharges Y within the half period at 5.7 GHz at ss
xbp2c bpy ckn bpb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xbp2x bpb apz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xbp3p bpz bpy vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ sets the slow edge of Z, the half-period path, with Z's wire and the wider t stage
xbp3c bpz ckn bpc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xbp3y bpc bpy vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xbpset bpz rstb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low
xbppad bpz vssd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load

* stage A, Ib rail
xan2p any ckp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ precharges Y within the half period at 5.7 GHz at ss
xan2c any ckp anb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xan2x anb bpz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xan3p anz any vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ sets the slow edge of Z, the half-period path, with Z's wire and the wider t stage
xan3c anz ckp anc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xan3y anc any vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xanpad anz vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load
xanset anz rst vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low

* stage B, Qb rail
xbn2p bny ckn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ precharges Y within the half period at 5.7 GHz at ss
xbn2c bny ckn bnb vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ low-Vt stack, Y must fall early in the half period
xbn2x bnb anz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same as the clock device of the stack
xbn3p bnz bny vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ sets the slow edge of Z, the half-period path, with Z's wire and the wider t stage
xbn3c bnz ckn bnc vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low-Vt stack for the fast edge of Z
xbn3y bnc bny vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clock device of the stack
xbnpad bnz vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off, matches the other rail's reset load
xbnset bnz rst vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset while the clocks rest low

* buffer the four phases
* Each phase drives 12 fF of outgate input and 15 fF of wire, and i also the div16 input.
* The rising phase edge sets the spacing and runs through the t PMOS, the u NMOS and the
* output PMOS, so those carry the width. The u NMOS is low-Vt. The t PMOS stays a regular
* device, because the low-Vt PMOS needs 0.35 um of length and puts twice the gate charge
* on Z for the same threshold spread.
xaptn apt apz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ off the measured edge, kept small to spare Z
xaptp apt apz vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, as wide as Z's speed at ss allows
xapun apu apt vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, low-Vt for a third of the regular device's spread
xapup apu apt vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the NMOS, sets the falling phase edge
xapon i apu vssd vssd sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=1.566 as=1.566 pd=11.96 ps=11.96  $ about 35 fF a phase, widened with the u PMOS to hold 50 % duty
xapop i apu vddd vddd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=15.56 ps=15.56  $ 1.6 times the NMOS, trimmed for 50 % duty
xbptn bpt bpz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ off the measured edge, kept small to spare Z
xbptp bpt bpz vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, as wide as Z's speed at ss allows
xbpun bpu bpt vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, low-Vt for a third of the regular device's spread
xbpup bpu bpt vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the NMOS, sets the falling phase edge
xbpon q bpu vssd vssd sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=1.566 as=1.566 pd=11.96 ps=11.96  $ about 35 fF a phase, widened with the u PMOS to hold 50 % duty
xbpop q bpu vddd vddd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=15.56 ps=15.56  $ 1.6 times the NMOS, trimmed for 50 % duty
xantn ant anz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ off the measured edge, kept small to spare Z
xantp ant anz vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, as wide as Z's speed at ss allows
xanun anu ant vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, low-Vt for a third of the regular device's spread
xanup anu ant vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the NMOS, sets the falling phase edge
xanon ib anu vssd vssd sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=1.566 as=1.566 pd=11.96 ps=11.96  $ about 35 fF a phase, widened with the u PMOS to hold 50 % duty
xanop ib anu vddd vddd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=15.56 ps=15.56  $ 1.6 times the NMOS, trimmed for 50 % duty
xbntn bnt bnz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ off the measured edge, kept small to spare Z
xbntp bnt bnz vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, as wide as Z's speed at ss allows
xbnun bnu bnt vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the measured edge, low-Vt for a third of the regular device's spread
xbnup bnu bnt vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice the NMOS, sets the falling phase edge
xbnon qb bnu vssd vssd sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=1.566 as=1.566 pd=11.96 ps=11.96  $ about 35 fF a phase, widened with the u PMOS to hold 50 % duty
xbnop qb bnu vddd vddd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=15.56 ps=15.56  $ 1.6 times the NMOS, trimmed for 50 % duty

* Dummy loads give every Z node and every output the same load as the busiest one,
* to hold the four spacings equal. Z of ap carries its own toggle input, bn feeds no
* sampling flop, and i carries the div16 input. The copies have their drains tied to the
* rail of their source, so they show gate charge without Miller charge, like the real
* toggle input whose clock device is off during a Z edge, and leave no node floating.
xdz0p vddd bpz vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the toggle input
xdz0n vssd bpz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of the toggle input
xdz1p vddd anz vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the toggle input
xdz1n vssd anz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of the toggle input
xdz2p vddd bnz vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the toggle input
xdz2n vssd bnz vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of the toggle input
xdx vssd bnz vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ copy of a sampling input
xdc vddd ckn vddd vddd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ balances the toggle clock gate on ckp, trimmed for equal edges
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

* pull each complementary pair together
* The Z node of a flop rises one stage later than it falls, which made every phase 58 to
* 62 % high at ss. Cross-coupled inverters between the complementary u nodes move both
* edges toward their mean. At a third of the u drive they leave about 3 % for the output
* ratio to trim, and a stronger pair made the operating point fail to converge.
xcapn apu anu vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ a third of the u stage, low-Vt as the u stage
xcapp apu anu vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as before the low-Vt NMOS
xcann anu apu vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ a third of the u stage, low-Vt as the u stage
xcanp anu apu vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as before the low-Vt NMOS
xcbpn bpu bnu vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ a third of the u stage, low-Vt as the u stage
xcbpp bpu bnu vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as before the low-Vt NMOS
xcbnn bnu bpu vssd vssd sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ a third of the u stage, low-Vt as the u stage
xcbnp bnu bpu vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as before the low-Vt NMOS

.ends qdiv
