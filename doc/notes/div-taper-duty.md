# Phase duty cycle of a wider taper

Widening qdiv's t stage to 1.7/2.5 µm and its u stage to 2.4/4.8 µm moved every phase from 50.7 to 51.2 % high to 53.9 to 54.5 % high at ss_1v71_125C (scratch deck of the two buffers and qdiv). The gate bench's narrowest lane pulse was only 1.7 ps above its 180 ps limit at that corner, so the shift was not acceptable.

Each phase rises on the fast edge of its Z node and falls on the slow one, and the t stage NMOS sets how soon the slow edge is seen. A t stage at a PMOS to NMOS ratio of 2.5 detected it late. The NMOS now trims the duty cycle. At 2.0 µm of PMOS an NMOS of 1.0 µm gives 49.6 to 49.9 % at ss_1v71_125C, where 1.4 µm gave 47.6 to 47.9 %.
