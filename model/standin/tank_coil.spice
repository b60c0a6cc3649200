* ideal tank coil stand-in

.subckt tank_coil p n ct q=10
lp p ct 0.6n
ln ct n 0.6n
rp p n {q*6.2832*5e9*1.2n}
.ends tank_coil
