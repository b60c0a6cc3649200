# The tank's sensitivity has no DC part

With the tank held at a bias point, the tank coil's series resistance drives its low-frequency noise straight into the held nodes (2.2e-21 A²/Hz at 1 MHz at tt_1v80_27C). A fitted DC part of a few percent of the tank sensitivity's peak, which was only fitting error, turned that into a false 1/f² term near -128 dBc/Hz. A differential kick half a cycle later is the same kick with the opposite sign, so the differential sensitivity holds odd harmonics only. The fit now keeps odd harmonics. Low-frequency noise reaches the phase through the tail node instead, whose DC sensitivity is measured with a push of tail current over four whole cycles, and the baseband noise is taken with the tail node held.
