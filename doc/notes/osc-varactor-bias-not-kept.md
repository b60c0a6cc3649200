# Low-impedance varactor bias: not kept

The varactor gates were moved from the 24 × 5 kOhm ladder to a ladder of 24 × 87 Ohm with gate resistors of 2.1 to 6.4 kOhm, piece 5 on tap 23 at 55 um, piece 3 at 17 um and the fixed tank capacitor at 0.210 pF. On its own terms it worked: the network read -124.4 dBc/Hz at 1 MHz (varbias deck, tt_1v80_27C), the taps settled within 2 mV 73 ns after vdda rose, every vco row held at the three corners, the band-choice budget at ss_1v71_m40C rose from -27.2 to +6.3 MHz, and the noise bench's FoM rose from 176.2 to 180.0 dB. The notes on the bias noise, the start-up and the ladder's foot switch describe it.

It was not kept, because it broke a row that was met. In the CI run of the whole design (clean clone, commit 5e0fe6d) the loop bench at ss_1v71_125C read model_agreement 26.5 % against the limit of 20 %, with model_error_held_pct 24.4 %. The same bench on the same commit with only blocks/vco_core.spice put back to its earlier version read 14.7 % and 13.0 %, and with only qdiv put back it read 26.0 %, so the network alone moved the figure. tt_1v80_27C and ff_1v89_m40C stayed within the row.

## Cause
Not found. Each gate node sits between the varactor (to vtune), its coupling capacitor (to the tank) and its gate resistor (to a tap), so a step of vtune reaches the varactor only in part at first and in full after the gate node's time constant of a few nanoseconds. The model takes the oscillator's tuning curve at DC and has no such lag. That is one candidate, and it was not checked.

## Fix
Not done. The network must come back with the model holding its dynamics, or with a gate network whose time constant the loop cannot see, and the loop bench must be run at the three corners before it is kept. The varbias decks in studies/varbias.toml probe the gates of that network by name and do not run on the present core.
