# Inverter dummies overloaded the Z nodes

## Seen
With plain inverters as dummy loads on the Z nodes, q and qb lagged i by 1 to 2.5 ps at the slow corner and 5 GHz (spacing error 3.1 ps), and the buffer delay from Z to i was 1 ps shorter than to the other outputs.

## Cause
A dummy inverter's output swings against its input during a Z edge and adds Miller charge. The real toggle input of ap does not, because its clock device is off at that moment. The dummy sampling device also had its drain at ground, where the real one floats.

## Fix
The dummies copy the toggle input with its clock device held off, the sampling-device copy has an open drain, and the copies of the div16 input on q, ib and qb drive a copy of its next inverter. The same slow-corner run then gave 2.5 ps, and the testbench gives at most 1.7 ps at the three signoff corners at 5 GHz.
