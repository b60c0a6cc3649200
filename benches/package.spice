* Supply package model

* Ideal R, L and C stand for parts off the die (board, package and bond wires), so no kit device
* applies here. The return path is lumped into the supply side.
.subckt package pin die

* board regulator and decoupling
rsource pin board 0.01
rboard_esr board board_esl 0.02
lboard_esl board_esl board_cap 0.5n
cboard board_cap 0 100n

* package lead
rlead board lead_end 0.05
llead lead_end package 1n

* damp the bond wire against the die
* A package capacitor with 1 Ohm in series loads the bond wire near its characteristic impedance
* with 0.3 nF on the die, so its resonance stays under a Q of 2.
rdamp package damp_cap 1
cdamp damp_cap 0 4n

* bond wires
rbond package bond_end 0.1
lbond bond_end die 1n

.ends package
