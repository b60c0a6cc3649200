# Current-mode front end for the clock buffer

## Seen
Inverter stages could not give a gain of 2 a stage at 5.68 GHz at ss_1v71_m40C with either PMOS type (see *Low-Vt PMOS stages too slow at ss and 125 C*), and the chain of six self-biased inverter stages passed no clock above about 5.0 GHz there (see *Clock buffer stops above 5.0 GHz when slow and cold*).

## Attempt
The tank drove two current-mode pairs of nfet_01v8_lvt (6 um a side) with about 2 kohm res_high_po loads and resistor tails, each with a cross-coupled NMOS pair at a sixth of its width on a tail of its own. An NMOS in series with every tail and with the input bias divider opened in power-down, so no device sat in series with the signal. The pairs fed the three coupled CMOS pairs, predriver and output stage of the present buffer, without their headers.

The pairs' small-signal gain at 5.68 GHz (AC analysis at the bias point, buffer alone with 13 fF a clock, scratch deck not committed) was 1.93 and 2.92 at ss_1v71_125C, 2.49 and 3.98 at ss_1v71_m40C, 2.61 and 3.63 at tt_1v80_27C and 3.22 and 3.79 at ff_1v89_m40C. In the project's benches on this branch (schematic):

| run | result |
|---|---|
| divider bench, tt_1v80_27C, 20 fixed-seed samples | iq_error_ps 1.01 to 3.51, 2 samples over 3 ps; clock_skew_ps sigma 1.05 ps, nominal 0.43 ps (the two chains kept: 1.16 to 5.45, 8 over; sigma 1.35 ps, nominal 0.42 ps) |
| divider bench, tt_1v80_27C and ff_1v89_m40C, nominal | margin_ratio 1.2 and 1.2, iq_error_ps 0.75 and 0.52, clock_duty_pct 45.8 and 42.1 |
| divider bench, ss_1v71_125C, nominal | margin_ratio 1.1 in one run; after a change of the bias switches' junction areas, 1.0, and the drive deck failed |
| divider check, ss_1v71_m40C (signoff/cold.toml) | divides at 5.0 GHz, not at 5.678 GHz at either swing, margin_ratio 0 |
| vco bench, ss_1v71_125C, tt_1v80_27C, ff_1v89_m40C | every row met, band_budget 7.3, 24.5 and 34.7 MHz, oxide_v 1.927 V at ff |
| divider check and divider drive deck, ff_1v89_m40C | no operating point without an .ic on the clocks |

## Cause
The pairs have the gain when slow, but the CMOS stages after them are the slow part. Their regular PMOS distorts the clock when cold (ckp 53 to 75 % high at 5.68 GHz in the buffer-alone deck), and the clock peak at ss_1v71_125C is 1.56 V, which leaves the divider's margin at its limit there. The pairs also load the tank more (8.5 fF a side against 3.9 fF in the divider check), which took 15 MHz off the band-choice budget at tt_1v80_27C.

## Fix
Not kept. The buffer stays as the two chains of before, inside one subcircuit, because the front end put a met row (div_margin at ss_1v71_125C) at risk. The pairs are the direction to take up again with faster CMOS stages behind them.
