# Peak detector trip set by the gain stage

## Seen
In the first full run of the peak detector testbench (typical corner, 4.5 GHz), amp_ok tripped at 0.170 V and amp_high at 0.485 V, although a servo run of the same rectifier pair put the current balance near 0.150 V and 0.455 V. The sense node rose only about 7 mV for each millivolt of swing, and the flag changed where sense crossed the switching point of the pfet gain stage (about 1.35 V).

## Cause
The rectifier pair and reference device run at L = 0.15 um, so the first stage has little gain. A gain stage with a fixed pfet threshold then adds an offset of 20 to 25 mV of swing, and that offset moves with the pfet corner.

## Fix
The gain stage is now a quarter-size copy of the diode load, with a sink of a quarter of the balance current from the same nfet mirror. It switches where sense equals the load node, which is the balance point itself. On a calibration ramp of 0.5 mV/ns at 5 GHz the flag then changed within 9 mV of the balance point at every corner, most of it the lag of the ramp.
