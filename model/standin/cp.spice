* behavioural charge pump stand-in

.subckt cp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa
.param icp=200e-6
* current into vtune, off while held or powered down
bpump vssa vtune i = {icp}*(1+0.25*(v(icp1)/1.8*2+v(icp0)/1.8-1))*(u(v(up)-0.9)-u(v(dn)-0.9))
+ *(1-u(v(hold)-0.9))*(1-u(v(pd)-0.9))*(1-u(v(preset)-0.9))
bpreset vtune vssa i = (v(vtune)-0.85)/1k*u(v(preset)-0.9)
rref icp_ref vdda 10k
.ends cp
