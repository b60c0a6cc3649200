# Model drifted against the ten transistor cycles

## Seen
At ss_1v71_125C the ten transistor cycles went from 14.1 ps to 4.6 ps, about 1.05 ps a cycle, while the behavioural model started from the same codes, the same C1 voltage (1.0290 V) and the same 14.1 ps went to -6.2 ps, about 2.5 ps a cycle. model_error_pct was 76.6 %.

## Cause
The model runs about 1.1 MHz slower than the whole transistor deck at the same vtune. The model is fitted on the oscillator alone, and the whole IP runs above the oscillator alone at the same vtune (by 1.45 MHz at tt_1v80_27C and 1.1 MHz at ss_1v71_125C, from the loop bench's tune runs), which is why the tune run moves C1 to 5.0 GHz before the ten cycles. A 1.1 MHz offset adds 1.4 ps a cycle and hides the loop's own correction.

## Fix
The model is now started where its own oscillator runs at 5.0 GHz, the oscillator-alone lock voltage, as the transistors are started at 5.0 GHz. The start at the transistors' C1 voltage is still run and printed as model_error_held_pct, so the size of the missing offset stays visible. The offset itself belongs in the model's fit, which can only see it on a deck of the whole IP.

## Status
Open. At tt_1v80_27C the model started from band 5, tail code 5 and the oscillator-alone lock voltage of 0.8085 V drifted by 15 ps a cycle (about 12 MHz fast), so model_error_pct was 730 %, and 630 % from C1's 0.8023 V. The model's own fit had chosen band 6 at tail code 6, so its law at the loop bench's codes is the first suspect.

The loop bench's model now takes the whole IP's offset from the tune run, read at C1, so the start at the transistors' C1 voltage agrees as well (doc/notes/loop-model-offset.md).
