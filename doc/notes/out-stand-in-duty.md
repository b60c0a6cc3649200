# Stand-in phases with a duty cycle error

The first stand-in for vco_buf and qdiv, pulse sources through one kit inverter, gave phases with a duty cycle error of -30 ps at tt_1v80_27C and -34 ps at ss_1v71_125C, because the kit inverters use high-threshold PMOS and their rising edge is much slower than the falling one. The error reached the lanes and hid the gate's own share.

The stand-in is now a clkinv_4 followed by a clkinv_8, whose skews largely cancel, and its phases stay within -1 to +7 ps of a 50 % duty cycle at the three corners.
