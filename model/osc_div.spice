* oscillator and dividers, behavioural

* The oscillator follows the tuning curve fitted at the corner,
* f = fcentre + kvco (vtune - vcentre) + kcurve (vtune - vcentre)^2, and runs divided by 32 as a
* quadrature state held on the unit circle, so no 5 GHz edge sets the time step. While div_rst is
* high the state is pulled to the angle from which the first fb edge comes `latency` after release,
* as the transistor dividers do.
* fb's 10 to 90 % rise takes `edge`, which defaults to the bench's own fb_edge parameter: the
* transistor divider's edge measured at the corner, so the detector sees the same timing.
.subckt osc_div vtune div_rst fb vddd vssd
.param fcentre=5.0e9 vcentre=0.85 kvco=275e6 kcurve=0 latency=7.4e-9 edge={fb_edge} cscale=1e-12
.param angle={-6.2831853*latency*fcentre/32}
.param width={edge*6.2831853*fcentre/32/2.1972}

* phase state at f/32
cx x 0 {cscale}
cy y 0 {cscale}
bx 0 x i = {cscale}*((1-v(reset))*(-6.2831853e9*v(freq)/32*v(y) + 3e8*(1-v(x)*v(x)-v(y)*v(y))*v(x))
+ + v(reset)*2e10*({cos(angle)}-v(x)))
by 0 y i = {cscale}*((1-v(reset))*(6.2831853e9*v(freq)/32*v(x) + 3e8*(1-v(x)*v(x)-v(y)*v(y))*v(y))
+ + v(reset)*2e10*({sin(angle)}-v(y)))

* tuning law in GHz and reset level
bfreq freq 0 v = ({fcentre} + {kvco}*(v(vtune)-{vcentre}) + {kcurve}*(v(vtune)-{vcentre})^2)/1e9
breset reset 0 v = 0.5*(1+tanh((v(div_rst)-0.9)/0.05))
rfreq freq 0 1meg
rreset reset 0 1meg

* feedback clock, rising where the angle passes zero
bfb fb vssd v = v(vddd,vssd)*0.5*(1+tanh(v(y)/{width}))
rtune vtune vssd 1e12
.ends osc_div
