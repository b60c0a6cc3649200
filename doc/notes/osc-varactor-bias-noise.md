# Varactor gate bias noise

## Seen
Every figure here comes from the varbias deck at tt_1v80_27C on the schematic (`signoff sim studies/varbias.toml varbias --corner tt_1v80_27C`, this branch), and each noise figure is an estimate, not a noise simulation of the running oscillator. With the bias network of commit dc48f52 (a 24 x 5 kOhm ladder from vdda, 1 pF on each used tap, gate resistors of 5.5 to 22.8 kOhm) the network alone put -113.6 dBc/Hz at 1 MHz on the oscillator.

| part | commit dc48f52 | commit b980159 | commit f296a38 |
|---|---|---|---|
| ladder, at the offset, dBc/Hz | -114.2 | -129.5 | -130.7 |
| gate resistors, at the offset, dBc/Hz | -122.8 | -126.8 | -127.0 |
| load on the tank, at the carrier, dBc/Hz | -135.6 | -130.7 | -131.2 |
| whole network at 1 MHz, dBc/Hz | -113.6 | -123.9 | -124.4 |
| supply pushing through the gates, DC and 1 MHz, MHz/V | 195.6 and 156.7 | 196.4 and 196.6 | 193.5 and 193.7 |
| supply pushing of the whole oscillator, MHz/V | not run | -194.7 | -199.1 |
| tail code and swing at the lock point, mV a side | 5, 436 | 6, 429 | 6, 458 |

Commit b980159 changed the bias network alone, with a switch at the ladder's foot that was later removed. Commit f296a38 has piece 5 on tap 23 and pieces 3 and 5 resized for the slow cold crossing (see the note on the band-choice budget missed when slow and cold). The deck finds the lock point as the noise bench does, pushes the two gates of each varactor piece in turn with a DC current and reads the frequency shift against an unpushed run. The gain of each gate (MHz/V, one gate) was the following.

| piece | tap at commit f296a38 | commit dc48f52 | commit b980159 | commit f296a38 |
|---|---|---|---|---|
| 1 | 14 | -19.0 | -17.2 | -13.7 |
| 2 | 15 | -16.2 | -15.2 | -12.7 |
| 3 | 17 | -27.1 | -27.2 | -31.5 |
| 4 | 20 | -17.8 | -18.8 | -19.7 |
| 5 | 23 (22 before) | -46.5 | -47.7 | -44.0 |
| all ten gates | | -253 | -252 | -243 |

A .noise run at the lock point's operating point then weights every gate with its gain, which gives the network's frequency noise at 1 MHz. A second .noise run holds the tank at AC and reads the differential current that the network's elements put into it at the carrier. That current is turned into phase noise with the sensitivity of an ideal sinusoidal tank (1.2 nH and the swing at the lock point). The kit's resistors carry no flicker noise in these models, so none is counted.

## Cause
The ladder's thermal noise moves every tap the same way, and all the gates together tune as strongly as vtune does, so the old ladder acted like a 7 kOhm resistor in series with vtune. A tap capacitor cannot filter it at 1 MHz without settling far slower than the bias step allows. Only the ladder's impedance sets this part, and with it the ladder's current.

Each gate resistor carries the gate's share of the tank swing at the carrier, and its thermal noise reaches the gate unfiltered at 1 MHz. A lower value loads the tank and a higher one adds noise at the offset, so each resistor has a best value, near 100 kOhm·MHz/V over its gate's gain. At that value the gate resistors and their load give about -125.3 dBc/Hz at 1 MHz, which leaves the ladder at most -128.2 dBc/Hz.

## Fix
The ladder is 24 units of 87 Ohm (res_high_po, 8 x 0.85 um), 0.86 mA from vdda. It stays on in power-down, where it draws the same 1.55 mW, because a switch at its foot upset the model's fit at ff (see the note on the ladder switch in power-down). The gate resistors are 2.1 to 6.4 kOhm, set from the gains above. The network then reads -123.9 dBc/Hz at 1 MHz at tt_1v80_27C, and -124.4 dBc/Hz with the varactors of commit f296a38.

The fix costs power. The ladder draws 1.55 mW. The gate resistors load the tank about 18 % more, so the tail trims one code higher at typical (code 6, 8.80 mW of tail against 8.20 mW at code 5 before, vco bench at tt_1v80_27C). The core therefore draws about 10.4 mW at typical against the plan's 7 mW, and the same holds at commit f296a38 (8.80 mW of tail at code 6).

The supply pushing through the gates did not fall, and it is nearly all of the oscillator's own pushing. The taps are a fixed ratio of vdda, and the top tap must sit within 0.08 V of vdda to bias the high pieces, which leaves no headroom for a regulated tap supply at 1.71 V. A reference at the ladder's foot (a diode-connected nfet_01v8 in place of the lower 12 units) was tried in a copy of the noise deck at tt_1v80_27C and only brought the pushing to 164 to 171 MHz/V, while its own noise took the network to -121 dBc/Hz, so it was not kept.
