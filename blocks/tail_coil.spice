* tail coil

.subckt tail_coil top bot
* The ideal L, R and C model the drawn coil as a pi network.

* series branch, 10 GHz with the common-source capacitance, Q 10
lt top wt 1.5n
rt wt bot 9.4

* oxide to substrate
cox1 top 0 10f
cox2 bot 0 10f
.ends tail_coil
