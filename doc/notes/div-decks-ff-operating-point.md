# Divider decks without an operating point at the fast corner

## Seen
With the low-Vt taper and qdiv's drawn wire budget, the divider bench at ff_1v89_m40C printed its spacing and its margin (0.70 ps, 1.2) and then hung in the drive deck (benches/qdiv_drive.sp), which measures fb and cclk. signoff stopped the bench after 30 minutes, so the corner gave no value for iq_corners or div_margin. A second run sat in the same deck for 11 minutes of CPU before it was stopped, against about 46 s at tt_1v80_27C. Both were runs of the schematic on this branch.

## Cause
The drive deck let ngspice find the operating point from the buffers and qdiv at mid-supply, and at ff_1v89_m40C gmin stepping failed and source stepping did not end. The margin deck already held both clocks low for the operating point, for the same reason, so it was not affected.

## Fix
The drive deck holds ckp and ckn at 0 V for the operating point alone (.ic without uic), as the margin deck does. A copy of the hung deck with that line found its operating point at once and ran its transient normally.

The divider check deck (benches/divider_check.sp) met the same failure at ff_1v89_m40C: gmin and source stepping failed and the transient operating point had taken 8 minutes of CPU when the run was stopped. That deck starts with an AC analysis, which .ic does not reach, so it gets `.nodeset v(ckp)=0 v(ckn)=0` instead. A copy of the run deck with that line found its operating point by gmin stepping and printed margin_ratio 1.1 with 0.68 ps of spacing error at 5.0 GHz (schematic, this branch).
