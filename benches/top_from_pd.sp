* slow nodes of a power-up from pd
* Start the pump's dummy at vtune and the bank rail at two thirds of vdda, because after pd the
* follower needs about 80 ns to bring the 10 pF dummy to vtune and the rail settles with about 130 ns.
.ic v(xdut.xcp.dummy)={vtune_start} v(xdut.vbank)={2*vdd/3}
