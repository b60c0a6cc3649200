* feedback path and detector for the edge decks

.param release=2n
.param ref_edge={release + 3.6n}
.param stop={release + 5.5n}
.param edge=50p

* supplies through the package, with the IP's own decoupling
vsupply_a supply_a 0 {vdd}
xpackage_a supply_a vdda package
vsupply_d supply_d 0 {vdd}
xpackage_d supply_d vddd package
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* tank at the lock point, through about the tank's own impedance
vtank_p tank_p_src 0 sin({vdd} {swing} {f0} 0 0 0)
vtank_n tank_n_src 0 sin({vdd} {swing} {f0} 0 0 180)
rtank_p tank_p_src tank_p 150
rtank_n tank_n_src tank_n 150

* controls through their drivers, the detector cleared until 1 ns before the reference edge
vpd pd_src 0 0
rpd pd_src pd 1k
vdiv_rst div_rst_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rdiv_rst div_rst_src div_rst 1k
vpfd_rst pfd_rst_src 0 pwl(0 {vdd} {ref_edge - 1n} {vdd} {ref_edge - 1n + edge} 0)
rpfd_rst pfd_rst_src pfd_rst 1k

* one reference edge near the falling feedback edge
vref ref_src 0 pulse(0 {vdd} {ref_edge} {edge} {edge} 3n 1)
rref ref_src ref 100

* clock buffers, dividers and detector with their wire loads
xbuf tank_p tank_n ckp ckn pd vddd vssd vco_buf
xqdiv ckp ckn pd i q ib qb vddd vssd qdiv
xdiv i div_rst pd fb cclk vddd vssd div16
xpfd ref fb pfd_rst up upb dn dnb vddd vssd pfd
cwire_i i vssd 15f
cwire_q q vssd 15f
cwire_ib ib vssd 15f
cwire_qb qb vssd 15f
cwire_fb fb vssd 30f
cwire_cclk cclk vssd 30f
cwire_ref ref vssd 40f
cwire_up up vssd 20f
cwire_upb upb vssd 20f
cwire_dn dn vssd 20f
cwire_dnb dnb vssd 20f

* output gate inputs on the divider phases, and the pump on the detector
cgate_i i vssd 5f
cgate_q q vssd 5f
cgate_ib ib vssd 5f
cgate_qb qb vssd 5f
vhold hold 0 0
vpreset preset 0 0
varm arm 0 0
vlate_clr late_clr 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
xbias pd icp_ref ipk_ref vbank vdda vssa bias
xcp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa cp
vtune vtune 0 0.85
xpeak_mirror ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
rbank vbank 0 400k
