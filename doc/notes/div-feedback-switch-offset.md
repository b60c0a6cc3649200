# Switch in the self-bias resistor moved the trip point

## Seen
The first vco_buf run (typical corner, 5 GHz, 0.3 V per side) gave ckp a duty cycle of 64.7 %. The mean of the first stage output sat 70 mV away from the mean of its input, although the feedback resistor is the only DC path.

## Cause
The power-down switch was an NMOS in series with the feedback resistor. Its on-resistance changes over the swing, so the average current through the branch is zero only at an offset, and every later stage amplified that offset.

## Fix
The resistor now has no switch. Each biased stage has a header PMOS that opens in power-down and an NMOS that holds its output low, so both ends of the resistor rest at ground and no current flows. The same run then gave the first stage equal input and output means.
