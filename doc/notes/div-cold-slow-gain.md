# No clock from vco_buf at -40 C on the slow corner

## Seen
The testbench run at the slow corner with 1.71 V and -40 C gave no ckp edges at 5 GHz. The swing fell from 0.28 V at the input to 0.11 V after three stages.

## Cause
At the trip point the regular devices are close to threshold at cold slow, so the gain of each inverter at 5 GHz drops below one.

## Fix
The six gain stages use low-Vt NMOS, and the output pair keeps regular devices so that its trip point and the duty cycle at the three signoff corners stay as they were. The cold slow run then gave a clock at 5.0 GHz, but with 46.1 % duty and 5.1 ps spacing error, and it still fails at 5.4 GHz and above. This case is open.
