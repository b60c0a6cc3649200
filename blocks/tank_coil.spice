* tank coil

.subckt tank_coil p n ct q=10
* The ideal L, R and C model the drawn coil as a pi network.

* coupled halves, 1.2 nH differential
lp p wp 0.4n
ln wn n 0.4n
kpn lp ln 0.5

* series loss from q at 5 GHz
* With the substrate branch the coil reads Q 9.3 at q=10 and 11.0 at q=12, 1.23 nH.
rp wp ct {2*3.14159265*5e9*1.2e-9/(2*q)}
rn ct wn {2*3.14159265*5e9*1.2e-9/(2*q)}

* interwinding capacitance
cpn p n 8f

* oxide and substrate
coxp p subp 30f
rsubp subp 0 400
csubp subp 0 15f
coxn n subn 30f
rsubn subn 0 400
csubn subn 0 15f
.ends tank_coil
