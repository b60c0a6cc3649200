# A kick across an edge must count in its own window

In the noise bench's runs of 20 kicks at tt_1v80_27C, one kick in the middle of the range read a step of 2.02e12 rad/C against a peak of about 1.4e12 for the others, and the fit residual rose from 3e10 to 2.1e11. The bottom point with the coil shorted showed the same at a smaller scale.

Each kick lasts 7 ps and was assigned to the last rising zero before its centre. When a zero fell inside the kick, the kick had already moved that edge, so part of its step was counted in the window of the kick before it. Kicks land at new phases every run, so the fault came and went with the lock point.

A kick's window now starts at the last edge of either copy before the kick begins (kick_lead in the deck, 3.5 ps before the centre). The bottom point with the coil shorted then read a peak of 1.06e12 rad/C and a residual of 1.7e10.
