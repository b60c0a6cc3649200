* behavioural oscillator stand-in

.subckt vco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank
+ ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd
.param fcentre=5.0e9 kvco=275e6 vcentre=0.85 cscale=1e-10

* quadrature phase state, held on the unit circle
cx x 0 {cscale}
cy y 0 {cscale}
bx 0 x i = {cscale}*(-6.2832*({fcentre}+{kvco}*(v(vtune)-{vcentre}))*v(y) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by 0 y i = {cscale}*(6.2832*({fcentre}+{kvco}*(v(vtune)-{vcentre}))*v(x) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
.ic v(x)=1 v(y)=0

* clocks
bckp ckp vssd v = v(vddd,vssd)*0.5*(1+tanh(v(x)/0.05))
bckn ckn vssd v = v(vddd,vssd)*0.5*(1-tanh(v(x)/0.05))

* tank ports left at the supply
rtp tank_p vdda 10k
rtn tank_n vdda 10k
rtt tail_top tail_bot 10k
rtb tail_bot vssa 10k
rvt vtune vssa 1e12
ripk ipk_ref vdda 100k
rbank vbank vssa 1meg

* flags
bok amp_ok vssd v = v(vddd,vssd)*(1-v(pd)/v(vddd))
bhi amp_high vssd v = 0
.ends vco
