# A band sweep in one transient reads the wrong bands

## Seen
The first band fit of the model bench stepped the band code through 1 to 15 in one transient at tail code 7, 1.2 ns a band, at tt_1v80_27C. Band 8 read 5.195 GHz and band 4 read 5.176 GHz, close to band 1, and band 0 reached by switching bits off read 5.126 GHz against 5.171 GHz from its own start.

## Cause
A bank switch turns off within tens of ps but turns on through its 10 kOhm bias resistors and the switch's own capacitance, which takes over a ns. Its drain then settles for several ns more. Any step that turns a bit on reads the band below it.

## Fix
Each band of the fit starts from its own operating point (model_band.sp at bands 5, 10 and 15, and the last step of the tail ramp at band 0). At ss_1v71_125C the four points lie within 0.5 MHz of a quadratic in 1/f^2. The sequencer counts over windows of at least 64 lclk cycles, so the settling does not matter to the band search itself.
