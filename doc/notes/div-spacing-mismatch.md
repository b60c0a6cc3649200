# Phase spacing under mismatch (open)

## Seen
Without mismatch the divider bench reads a spacing error of 0.1 to 1.7 ps at the three corners. With the kit's device mismatch at tt_1v80_27C (20 fixed-seed samples, divider bench, schematic), the largest of the four spacing errors read 2.2 to 8.2 ps with the first design, and 16 of the 20 samples exceeded the specification's 3 ps. At the lane outputs it read 5.6 to 12.3 ps.

## Cause
SKY130's mismatch model moves only the threshold of each device, with a spread of 3.4, 5.5 and 5.9 mV·µm over the square root of the gate area for the regular NMOS, low-Vt NMOS and PMOS. Each device in turn was given a one-sigma threshold shift through a source in series with its gate, and the four spacings were read from a scratch deck of the two buffers and qdiv at tt_1v80_27C. The largest shifts a device caused were these.

| Device | Sigma, mV | Spacing shift, ps |
|---|---|---|
| qdiv t stage PMOS (0.84 µm) | 16.5 | 0.94 |
| qdiv u stage NMOS (1.2 µm) | 7.9 | 0.61 |
| qdiv stage 3 clock NMOS (1.5 µm, low-Vt) | 11.5 | 0.44 |
| vco_buf first pair, each of xs1n, xs1p, xs2n | 9 to 12 | 0.32 to 0.36 |
| qdiv output PMOS | 5.6 | 0.31 |
| vco_buf predriver NMOS xs7n | 6.1 | 0.29 |

Summed over every device, qdiv gave about 1.3 ps a rail and each vco_buf about 0.85 ps, which makes a spread of about 2.2 ps for each spacing. The t and u stages of the output taper are small and slow, so a threshold shift there moves the edge by a large share of their delay.

## Attempt 2: a larger taper
The t stage, the u stage and the cross-coupled pair were widened so that the taper runs at a fanout of two from Z. The first sizing (t stage 1.7/2.5 µm, u stage 2.4/4.8 µm, stage-3 stack 2.5 µm and Z pull-up 4 µm) cut the sensitivities of the t and u stages by half and read 0.98 to 5.09 ps over the 20 samples (6 over 3 ps) and 3.55 to 7.95 ps at the lanes. It failed the margin at ss_1v71_125C at the amp_ok swing (1.0 times the top frequency), because the wider Z pull-up loads the Y node and Z then rises later. The wider t stage also moved the phase duty cycle, which the t stage NMOS trims (see the note on the taper duty cycle).

The kept sizing is t stage 1.0/2.0 µm, u stage 2.0/4.0 µm and cross-coupled pair 1.0/2.0 µm, with the stage-3 stack and the Z pull-up as before. Its figures come from the divider bench on the schematic, and the power from a scratch deck of the two buffers and qdiv at tt_1v80_27C.

| Figure | First design | Attempt 2, kept |
|---|---|---|
| iq_mismatch, 20 samples at tt_1v80_27C, ps | 2.21 to 8.19 (16 over 3) | 1.16 to 5.45 (8 over 3) |
| lane_iq, 20 samples at tt_1v80_27C, ps | 5.56 to 12.25 | 3.67 to 8.72 |
| iq_error_ps at ss_1v71_125C, tt_1v80_27C, ff_1v89_m40C | 1.14, 0.74, 0.55 | 0.96, 0.84, 0.60 |
| margin_ratio at ss, tt, ff | 1.1, 1.2, 1.2 | 1.1, 1.2, 1.2 |
| gate bench min_pulse_ps at ss, tt, ff | 182.0, 188.7, 189.0 | 188.9, 193.2, 193.4 |
| qdiv power at tt_1v80_27C, mW | 3.26 | 3.65 |

Both columns come from the present bench (see the note on the divider bench start), which reads the nominal spacing to about 0.3 ps. The first design's gate figures are those recorded in the gate bench's own note, on an earlier version of that bench. Widening the taper left the charge that qdiv draws from each clock edge within 0.4 % (28.0 fC at tt_1v80_27C), so the oscillator benches keep their 13 fF clock load.

## Attempt 3: self-biased buffer stages
vco_buf couples the tank into pairs of inverters, the first of each pair self-biased and the second DC-coupled to it. A threshold shift in the first moves its output level against the trip point of the second. Stages 2, 4 and 6 were given their own coupling capacitor, feedback resistor and power-down clamp, so that each stage is biased at its own trip point, on top of the first sizing of attempt 2. The spread of the skew between ckp and ckn fell only from 1.55 to 1.34 ps in the scratch deck, and the divider bench read 0.53 to 4.94 ps over the 20 samples (8 over 3 ps) and 3.68 to 10.31 ps at the lanes. The first stages are small-signal amplifiers near their own pole at 5 GHz, and a threshold shift changes their bias current and with it the phase delay, which the self-bias cannot remove. Their input sets the tank load, so they were not widened. Its corners and margin were not run, since it carries the first sizing's Z pull-up, and the change was not kept.

## Status
Open. The spread that remains comes from the two vco_buf chains (about 1.2 ps a spacing) as much as from qdiv. A lower spread needs larger first stages in vco_buf, which load the tank and move the bands, or a spacing trim, which the specification excludes.
