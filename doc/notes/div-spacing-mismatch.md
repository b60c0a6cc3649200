# Phase spacing under mismatch (open)

## Seen
Without mismatch the divider bench reads a spacing error of 0.1 to 1.7 ps at the three corners. With the kit's device mismatch at tt_1v80_27C (20 fixed-seed samples, divider bench, schematic), the largest of the four spacing errors read 2.2 to 8.2 ps with the first design, and 16 of the 20 samples exceeded the specification's 3 ps. At the lane outputs it read 5.6 to 12.3 ps.

## Cause
SKY130's mismatch model moves only the threshold of each device. For nfet_01v8_lvt and pfet_01v8 the spread is 5.456 and 5.856 mV·µm over the square root of the gate area. For the regular nfet_01v8 the kit multiplies its 3.356 mV·µm by a geometry factor, (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999) with W and L in µm, which is 2.36 for a 1/0.15 device (20.4 mV) and 1.83 for a 2/0.15 device. The first version of this note used the plain 3.4 mV·µm for the regular NMOS, so it under-weighted those devices by about 2 and their share of the variance by about 4.

Each device in turn was given a one-sigma threshold shift through a source in series with its gate, and the four spacings were read from a scratch deck of the two buffers and qdiv at tt_1v80_27C. The largest shifts a device caused were these. The two rows of regular NMOS are scaled here by the geometry factor and were not run again.

| Device | Sigma, mV | Spacing shift, ps |
|---|---|---|
| qdiv u stage NMOS (1.2 µm) | 17.2 | 1.33 |
| qdiv t stage PMOS (0.84 µm) | 16.5 | 0.94 |
| vco_buf predriver NMOS xs7n (2 µm) | 11.2 | 0.53 |
| qdiv stage 3 clock NMOS (1.5 µm, low-Vt) | 11.5 | 0.44 |
| vco_buf first pair, each of xs1n, xs1p, xs2n | 9 to 12 | 0.32 to 0.36 |
| qdiv output PMOS | 5.6 | 0.31 |

The t and u stages of the output taper are small and slow, so a threshold shift there moves the edge by a large share of their delay. The sums of the first version (about 1.3 ps a rail from qdiv and 0.85 ps from each vco_buf) used the plain law and are dropped.

## Shares with the kit's law
The budget deck (doc/iq_budget.md) steps every device of the present design (attempt 2, kept) and scales each change by the kit's own sigma, geometry factor included (bench iq_budget, tt_1v80_27C, schematic, commit 0037c93). It gives 2.05 to 2.09 ps rms a spacing, against 1.89 to 2.15 ps from the qdiv bench's 20 fixed-seed samples at the same commit. qdiv carries 61 % of the variance and vco_buf 39 %. By group the u stage NMOS give 25.4 %, vco_buf's gain stages 2 to 6 give 14.8 %, its predriver 13.0 %, the t stage PMOS 12.9 %, the clocked Z stacks 10.4 % and vco_buf's first stage 9.5 %. Two of the four largest groups rest on regular NMOS (the u stage and the predriver's xs7n), whose variance the plain law put at about a quarter of this.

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

## Attempt 4: low-Vt taper behind the wire budget
The schematic benches carried qdiv's drawn wire budget during this attempt (see the note on the divider behind the drawn wire budget). The NMOS of the t stage, the u stage and the cross pair moved to nfet_01v8_lvt, the t PMOS grew from 2 to 2.5 µm, the u stage became 2.5/5 µm, the output NMOS 5.4 µm and the Z pull-up 3.5 µm (commit ebcb003). The t PMOS stays a regular device (see the note on the low-Vt PMOS in the output taper). vco_buf was still the two single-ended chains.

| Figure | Attempt 2, no wire | Attempt 4, with the wire budget |
|---|---|---|
| iq_mismatch, 20 samples at tt_1v80_27C, ps (min, median, max) | 1.16, not recorded, 5.45 | 0.65, 2.58, 8.01 |
| samples over 3 ps | 8 | 7 |
| lane_iq, 20 samples at tt_1v80_27C, ps (min, median, max) | 3.67, not recorded, 8.72 | 3.01, 5.39, 9.91 |
| qdiv alone from ideal clocks, 20 samples at tt_1v80_27C, ps (min, median, max, over 3 ps) | 0.81, 2.43, 5.33, 6 (first design, with the wire) | 0.27, 1.88, 3.99, 3 |
| iq_error_ps at ss_1v71_125C, tt_1v80_27C, ff_1v89_m40C | 0.96, 0.84, 0.60 | 16.9, 0.90, 0.70 |
| margin_ratio at ss, tt, ff | 1.1, 1.2, 1.2 | under 1.0, 1.2, 1.2 |
| gate bench min_pulse_ps at ss, tt, ff | 188.9, 193.2, 193.4 | 144.1, 188.1, 190.6 |
| qdiv power at tt_1v80_27C, divider check deck, mW | 3.64 (first design, no wire) | 4.17 |

The attempt 2 column is the CI run at commit 311142e. The attempt 4 column comes from the divider, gate and divider check benches on the schematic, this branch at commit ebcb003, and the row of qdiv alone from the spacing deck run on the schematic with the wire budget added (a scratch configuration, not a bench of the project). The spread of qdiv alone fell by about a quarter, but the samples behind vco_buf hardly moved, because the clocks carry 4 fF more wire each and the two chains' spread stays. At ss_1v71_125C the present vco_buf gives clocks of only 0.14 to 1.55 V into the budget's load, and the divider misses cycles there.

A cross pair of 1.25/3 µm on the u nodes, to average each rail with its complement, read 0.45, 1.84 and 4.16 ps (4 over) for qdiv alone and was not kept.

vco_buf then became one subcircuit with both chains inside, unchanged (commit 6ad5269). The qdiv bench on it read the same 20 figures to the last digit, since the devices and their order in the netlist are the same. Its new figure clock_skew_ps, the mean of t(ckn rise) − t(ckp rise) − T/2, spread by 1.35 ps rms over the 20 samples (−2.15 to 3.96 ps). That skew moves all four spacings at once, and it alone is three times the buffer's allowance of 0.4 ps, so no further attempt was made on qdiv. The next attempt belongs to the buffer, whose cross-coupled versions are recorded in the notes on the clock buffer.

## Without the wire budget
The wire budget stopped the divider at ss_1v71_125C behind the present vco_buf, so the IP's benches were left without it (project row qdiv_wire_in_ip in the pending list) and the same divider was run again. The qdiv bench then read 0.47 to 7.30 ps with a median of 2.25 ps over the 20 samples at tt_1v80_27C, 4 of them over 3 ps, and lane_iq 2.59 to 9.53 ps (19 over). Without mismatch it read 1.51, 0.83 and 0.57 ps at ss_1v71_125C, tt_1v80_27C and ff_1v89_m40C with margin_ratio 1.1, 1.2 and 1.2, and the gate bench read 189.5, 191.9 and 193.5 ps (schematic, commit 622499d). The clock skew's spread was 1.34 ps rms.

## Status
Open after four recorded attempts. The best figure is attempt 4's without the wire budget, 0.47 to 7.30 ps with a median of 2.25 ps and 4 of 20 samples over 3 ps (qdiv bench, tt_1v80_27C, schematic, commit 622499d). With the wire budget it read 0.65 to 8.01 ps (7 over). The two chains of vco_buf spread the clock skew by 1.34 ps rms, and qdiv alone from ideal clocks still reaches 3.99 ps.
