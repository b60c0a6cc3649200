# Noise that reaches the frequency through bias nodes was not counted

The noise budget counted only what reaches the tank at multiples of the carrier and, through one push, what reaches the tail node. Noise on the varactor gates moves the frequency directly, through each gate's DC sensitivity, and the gates sat on taps of a 24 x 5 kOhm vdda ladder behind 5.5 to 22.8 kOhm. Nothing counted that path, so the oscillator's figures were 5 to 10 dB too optimistic.

## What the bench does now

The bench reads the oscillator's netlist and senses every bias node that can move the frequency directly:

- the gate and channel node of every MOS capacitor (the varactor gates and vtune),
- the gate of every MOSFET that a capacitor ties to the tank (the buffers' and the peak detector's AC-coupled inputs),
- the bank rail (vbank).

The tail node keeps its own push of current, and its sensitivity is printed in MHz/mA because the push barely moves its voltage. A node that feeds sensed nodes through a resistor alone, such as a ladder tap, is printed with the sum of their sensitivities. Each sensed node's DC sensitivity in Hz/V comes from pushes on a third copy of the oscillator in the kick run (doc/notes/noise-bias-push-fit.md). A .noise at each bias point then takes as its output the sum of every sensed node's voltage times its sensitivity, so correlated noise, such as the ladder moving every tap together, adds as it should. Every device's flicker part is read with its thermal part. In the kit's resistor models every `_1overf` part reads zero at tt_1v80_27C, so the resistors add thermal noise only, while the MOSFETs' flicker is counted. The bench prints the supply pushing through the sensed nodes as supply_pushing_mhz_per_v, from an AC analysis of the same sum against the die's vdda.

The bench fails on any noisy element of the oscillator (its own blocks and the two coils) that neither the tank nor a sensed node reaches. The tank reaches every node that its capacitors, inductors and MOSFETs join, and a sensed node reaches the network of its resistors, inductors and MOSFET channels, with the gates that drive those channels, up to the supply rails. With the varactor gates left off the list, the ladder fails this check, and with the tail node left off, the tail resistor's legs fail it.

## Figures

Every figure is the noise bench's estimate of the free-running L(1 MHz) at the lock point (band 5) at tt_1v80_27C on the schematic.

| network | through the tank | through the bias nodes | in all | supply | FoM | supply pushing |
|---|---|---|---|---|---|---|
| 24 x 5 kOhm ladder, 5.5 to 22.8 kOhm gate resistors (commit e133a5b) | -117.60 dBc/Hz | -113.03 dBc/Hz | -111.73 dBc/Hz | 8.88 mW | 176.2 dB | -195 MHz/V |
| 24 x 87 Ohm ladder, 2.1 to 6.4 kOhm gate resistors (commit ab00507) | -117.15 dBc/Hz | -123.38 dBc/Hz | -116.22 dBc/Hz | 10.96 mW | 179.8 dB | -199 MHz/V |
| the same, with varactor piece 5 on tap 23, piece 3 at 17 um, a 0.210 pF fixed capacitor and no switch at the ladder's foot (commit e859811) | -117.68 dBc/Hz | -123.82 dBc/Hz | -116.69 dBc/Hz | 11.58 mW | 180.0 dB | -195 MHz/V |

The supply is the oscillator's vdda in the bench: core and tail, varactor ladder, bank rail divider, peak detector and the bias block. The quieter ladder draws 0.86 mA, which costs 0.7 dB of FoM at the same noise. It also loads the tank more, so the trim settles on tail code 6 instead of 5, and on code 7 with the resized varactors. The row osc_fom (at least 181 dB) stays open, and the pair, not the bias network, is now the largest source (45 % in the middle).
