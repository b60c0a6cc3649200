# Clock overshoot at ff after the buffer's series resistor was cut

## Seen
With the series resistor at the vco_buf output cut from 850 to 490 ohm for the divider margin at ss, the VCO bench at ff_1v89_m40C (coil Q 12, top tail code) read 1.947 V of gate oxide on the buffer's output pull-down (xoff8, gate to drain), against the specification's 1.95 V. The qdiv clock inputs see the same peak from gate to source.

## Cause
The clock rises above vddd when the output PMOS turns off at the top of the swing, and the series resistor with the qdiv clock input is what filters that kick. The clock peak at ff falls by about 5 mV per 100 ohm of series resistance, while the divider at ss needs the resistor low for a full clock swing at 5.7 GHz. An 18 fF capacitor at the driver node removed the kick but cost the margin at ss.

## Fix
The series resistor is 620 ohm and the split resistor between the predriver drains went from 730 to 960 ohm, which slows the PMOS turn-off. The oscillator deck of the divider bench, run at ff_1v89_m40C with Q 12 and the top tail code, gives a clock peak of 1.922 and 1.927 V in band 0 and 1.932 and 1.934 V in band 15 (vtune 1.30 and 0.40 V), so 16 mV of margin is left. The driver node before the resistor peaks at 1.953 V, but no gate sits between it and a rail (largest oxide voltage there 1.85 V). The divider margin at ss still holds at 1.1 times the top frequency at both swings.
