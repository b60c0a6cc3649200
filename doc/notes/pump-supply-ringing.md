# Supply resonance of the old bench package

## Seen
The benches fed vdda and vddd through 0.2 Ohm and 0.5 nH to between 5 pF and 100 pF of MIM, and the IP had no decoupling of its own. With 5 pF this is a resonance near 3.2 GHz with a Q near 50, and with 100 pF one near 710 MHz with a Q near 11. The review's diagnostic run of the whole transistor loop at tt_1v80_27C read 15 to 18 mV peak to peak on vdda.

## Cause
Nothing damped the bond wire against the die's capacitance, and the die's capacitance was a few picofarads of mirror and junction capacitance.

## Fix
The block decap places 300 pF of MIM on each rail (doc/notes/pump-decap-ff-operating-point.md explains why MOS capacitors were left out). The package model (benches/package.spice) has 1 nH of bond wire with 0.1 Ohm, 1 nH of lead, 100 nF of board decoupling with 20 mOhm of ESR and 0.5 nH, and a 4 nF package capacitor behind 1 Ohm that loads the bond wire near its characteristic impedance. The package check deck reads a Q of 1.62 at 223 MHz on vdda and 1.61 at 214 MHz on vddd at tt_1v80_27C, and the power bench reads 0.75 mV peak to peak on vdda at the pump with the whole IP in lock at tt_1v80_27C.
