# Ladder switch in power-down upsets the model's fit at ff

## Seen
With an NMOS switch at the foot of the 0.86 mA tap ladder, opened by pd, the model bench failed at ff_1v89_m40C (`signoff sim signoff/fujclk.toml model --corner ff_1v89_m40C`, schematic, commit 3957690). The fit of the tuning curve read 5.0263, 4.9966 and 5.1126 GHz at vtune 0.847, 0.649 and 1.047 V in band 9 at tail code 6, so the quadratic put 5.0 GHz at 0.711 V with 98 MHz/V. The oscillator then ran at 4.9706 GHz at that point, and the bench stopped. The same fit deck with the vco core of commit dc48f52 read 5.0912, 5.0415 and 5.1382 GHz.

## Cause
At ff the model's fixture starts from power-down, with pd falling at 0.15 ns, because div16's flip-flops need it there. With the foot open every tap and gate had risen to vdda. After pd fell, tap 23 came down from 1.889 V with a time constant of about 3 ns (the ladder's 2.1 kOhm against about 15 pF of tap and gate capacitance) and was still 14 mV high at 4.5 ns, where the fit reads its first point. A copy of the fit deck with an inverter five times stronger on the switch's gate left the tap within 3 mV of that and the three frequencies within 8 MHz.

## Fix
The switch was removed, so the ladder stays on in power-down and draws its 0.86 mA there too. The taps then sit at their final values whenever vdda is up, as the old ladder's did. A switch can come back once the model's fixture waits about 15 ns after pd before its first reading.
