# Low-Vt PMOS in the divider's output taper (not used)

## Seen
The plan puts qdiv's t and u stages on low-Vt devices. The rising phase edge, which the spacing rows measure, runs from the falling Z node through the t stage PMOS, the u stage NMOS and the output PMOS. With pfet_01v8_lvt in the t stage the spread of that edge did not fall, and Z carried twice the gate charge.

The figures come from a scratch deck of one rail's t, u and output stages at tt_1v80_27C, with Z driven by a 30 ps ramp through 200 ohm, the cross pair tied to a copy of the complementary rail and 35 fF on the output. Each device in turn was given a one-sigma threshold shift through a source in series with its gate. The t NMOS is 0.6 µm and the u stage 2.5/4 µm, both NMOS on nfet_01v8_lvt, in every row but the first.

| t stage PMOS | Z charge, fC | t PMOS sigma, mV | shift from t PMOS, ps | shift from u NMOS, ps | three devices summed, ps |
|---|---|---|---|---|---|
| pfet_01v8 2/0.15, regular u NMOS (first design) | 6.8 | 10.7 | 0.54 | 0.62 | 0.87 |
| pfet_01v8 3/0.15 | 7.6 | 8.7 | 0.34 | 0.38 | 0.59 |
| pfet_01v8_lvt 3/0.35 | 14.1 | 10.6 | 0.33 | 0.43 | 0.62 |
| pfet_01v8_lvt 1.2/0.35 | 6.3 | 16.8 | 0.94 | 0.56 | 1.13 |

## Cause
The kit's pfet_01v8_lvt has no bin shorter than 0.35 µm, and its mismatch coefficient is 10.9 mV·µm against 5.9 mV·µm for pfet_01v8. At the same width it spreads about as much as the regular device at 0.15 µm, while its gate is 2.3 times larger. Per micron of width it drives about the same current (268 against 289 µA for 2 µm at 1.8 V of gate drive and 0.9 V of drain voltage, tt_1v80_27C), so the lower threshold buys no speed either.

## Fix
The t and u PMOS stay on pfet_01v8 at 0.15 µm, and the NMOS of the t stage, the u stage and the cross pair go to nfet_01v8_lvt. The low-Vt NMOS also removes the regular device's geometry factor, which made the old 2/0.15 u stage NMOS spread by 11.2 mV against 8.9 mV for 2.5/0.15 on low Vt.
