# Clocks rested high in power-down

## Seen
A power-down run at the typical corner, with rst tied to pd, left ckp and ckn at 1.8 V, gave i high and ib low instead of the reset state, and drew 678 uA from vddd.

## Cause
The last gated buffer stage drove its output low, so the ungated output stage rested high. The qdiv reset devices act on Z, which is only free while the clock is low, so they fought the stage-3 drivers.

## Fix
The output stage now has a gated header and a pull-down like the biased stages, so both clocks rest low. The same run then gave the reset state (i and q low, ib and qb high, fb and cclk high), 0.3 uA of supply current, and a clean start with 1.2 ps spacing error after wake-up.
