# Low-Vt PMOS stages too slow at ss and 125 C

## Seen
With pfet_01v8_lvt (shortest length 0.35 um) in every inverter stage and junction areas on every device, an inverter at fanout one gave a small-signal gain of 1.69 to 1.76 at 5.68 GHz at ss_1v71_m40C and 1.5 to 1.6 at ss_1v71_125C (AC analysis at the bias point, scratch deck of the buffer alone, not committed). No sizing reached the gain of 2 a stage. A version with a current-mode front end and these CMOS stages, run in the divider bench at ss_1v71_125C (schematic, this branch, not committed), read a spacing error of 11.99 ps at 5.0 GHz, because ckp peaked at 1.58 V and its edges were slow. Regular PMOS in the same stages gave a gain of 0.74 at ss_1v71_m40C.

## Cause
At 0.35 um the low-Vt PMOS has about the drive of the regular 0.15 um device at full gate voltage and 2.3 times its gate area, so a stage loaded by the next one is slow when hot. The regular PMOS sits close to threshold at the trip point when cold.

## Fix
None kept. The CMOS stages keep regular PMOS and low-Vt NMOS, and gain at small swing has to come from stages without a PMOS gate, such as the current-mode pairs of *Current-mode front end for the clock buffer*. Low-Vt and regular PMOS in parallel gave no better duty cycle at ss_1v71_m40C (65 % high at 5.68 GHz).
