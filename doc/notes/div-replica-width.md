# Replica bias of another width moved the trip point

## Seen
Biasing the last coupled buffer stage from a quarter-size replica inverter gave 64 to 68 % duty at the slow corner (5.4 GHz, 0.15 and 0.45 V), against 52 to 53 % with the self-biased stage.

## Cause
The PDK models shift the threshold with device width, so the trip point of a 0.5 um inverter differs by tens of millivolts from that of the 2 um stage it is meant to copy. A replica shared by several stages without a decoupling capacitor also carried the AC current of every feedback resistor and fed the later stages back into the first.

## Fix
The replica was dropped. A later trial with a full-size, decoupled replica brought the cold slow corner to 49 % at 5 GHz but moved the slow and fast corners to 54 and 48 % at 5.4 GHz, so the self-biased stage was kept.
