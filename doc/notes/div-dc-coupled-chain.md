# DC-coupled gain chain saturated at low swing

## Seen
With one self-biased stage followed by five DC-coupled inverters, the buffer gave no clock at 0.15 V per side at the typical and slow corners (5.4 GHz), and ckp stayed at a rail.

## Cause
Each inverter has a DC gain of about ten. The small trip-point differences between stages of different sizes and loads were multiplied through the chain until one stage saturated, and a small tank swing could not pull it back.

## Fix
The buffer is now four pairs. The first stage of each pair is coupled through a MIM and biased through its own resistor, and the second stage has the same ratio and header, so its trip point matches. With four such pairs, still with regular devices, the clock ran at 0.15 V at the typical, slow and fast corners (5.4 GHz).
