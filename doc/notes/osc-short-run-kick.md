# Short oscillator runs read high at the fast cold corner

## Seen
The VCO bench was shortened from 6 ns runs to 1.6 ns runs read over their last 0.7 ns, each started by an 8 mA kick. At ff_1v89_m40C (schematic) the Kvco at 5.0 GHz read 234.4 MHz/V against 231.0 MHz/V, and the lowest Kvco near 5.0 GHz read 232.7 MHz/V against 228.1 MHz/V. At ss_1v71_125C the drift at held codes read -40.2 MHz against -39.3 MHz.

## Cause
The trimmed swing at ff_1v89_m40C is about 345 mV a side in band 15, so an 8 mA kick starts the tank at 73 % of it. The swing then overshoots to 356 mV, and the frequency runs 1.5 to 2 MHz high until about 2 ns. At -40 C the held-code point also keeps settling by about 1 MHz after 1.6 ns, which a 6 ns run of the same point shows.

## Fix
The kick is set from the swing measured at the point's tail code (18.5 mA per volt, about 60 % of the swing), and the trimmed points run 1.8 ns and are read over their last 0.8 ns. The drift points run 3 ns. The tuning source was lowered from 1 kOhm to 100 Ohm, so the kick's charge on C2 settles within the first ns. A 6 ns run of band 15 at 0.40 V at ff_1v89_m40C then agreed with the short run to 0.6 MHz.
