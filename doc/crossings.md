# Crossings

The crossings are corners that the specification's ranges of process, supply and temperature allow, but that the three sign-off corners do not reach. Slow transistors are run cold, fast transistors hot at the low supply, and the resistor and capacitor corners are set against the transistor corners. Each block's shortest testbench is run once at each crossing, outside CI, and each figure is held to the row that CI holds it to at the sign-off corners.

| corner | process | vdd, V | temperature, °C | res and cap |
|---|---|---|---|---|
| ss_1v71_m40C | ss | 1.71 | -40 | high |
| ff_1v71_125C | ff | 1.71 | 125 | low |
| ss_1v71_125C_rclow | ss | 1.71 | 125 | low |
| ff_1v89_m40C_rchigh | ff | 1.89 | -40 | high |

The first two keep the passives with their transistors, as the slow and fast sign-off corners do. The last two pair them the other way round.

## Running the crossings

Run them from the project's root:

```
make -j3 crossings
```

The target runs seven testbenches at the four crossings, one signoff sim run for each pair, with one ngspice thread a run. With -j3 at most three runs share the machine, and a whole pass takes about 75 minutes of CPU. A run of a schematic block is

```
signoff sim crossings/fujclk.toml --schematic BENCH --corner CORNER -j 1 --out build/crossings/BENCH.CORNER
```

Each crossing corner in crossings/corners.toml carries its top band as the parameter f_top, from the vco bench at that crossing, and the divider check deck then drives its stress passes at 1.1 times f_top. At the sign-off corners the deck takes f_top from the supply. The configuration crossings/fujclk.toml includes signoff/fujclk.toml, and through it the locked limits, and crossings/corners.toml, which holds the four corners. Its name, fujclk-crossings, keeps its output apart from the sign-off configuration's. The crossing configurations are kept out of signoff/ because CI runs every configuration there. The option --schematic keeps the extraction of a drawn block out of these runs, so every figure of the IP's testbenches is from the schematic. The drawn blocks' own testbenches, spacing and pulse, run through crossings/qdiv.toml and crossings/outgate.toml on the extracted layouts, which the target draws first.

Each run leaves its log, its status and its CPU time beside its folder in build/crossings/. The target then prints every figure, signoff's verdict on every row and the commit, and exits non-zero if any run did not complete. A missed row is printed and recorded here, and does not fail the target. The target needs GNU time as /usr/bin/time.

| block | testbench | what it shows |
|---|---|---|
| oscillator: tank, core, bank, tail, vco_buf | vco | bands, band-choice budget, swing and current at each tail code, Kvco, drift, gate-oxide stress |
| peak detector | peak_det_check | trip points of amp_ok and amp_high, settling, power-down, oxide |
| vco_buf, qdiv and div16 as a chain | divider_check | clock swing, phase duty and spacing, fb, at 5.0 GHz and at a stress frequency |
| detector, pump, filter and bias | pump_check | pump currents, late flag, reference loss, hold, preset |
| decoupling and package | package_check | supply resonance at the die |
| qdiv, drawn | spacing | phase spacing of the extracted divider alone |
| outgate, drawn | pulse | narrowest gate output pulse of the extracted gate through gating and bypass |

## Results

Every figure below, up to the section on the drawn blocks, is from the schematic, that is hand-written subcircuits of kit devices with estimated wire loads and no extraction. Each column is one run of the named testbench at that crossing, with the blocks and testbenches of commit dddd5c5. Where a figure is printed twice, the first is the first pass of the testbench and the second the later one (the tables give the drive frequency of each pass).

| testbench | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh |
|---|---|---|---|---|
| vco | completed, 123 s | completed, 135 s | completed, 130 s | completed, 156 s |
| peak_det_check | completed, 439 s | completed, 413 s | completed, 436 s | completed, 409 s |
| divider_check | **failed**, 55 s | completed, 70 s | completed, 59 s | completed, 79 s |
| pump_check | completed, 257 s | completed, 223 s | completed, 226 s | completed, 212 s |
| package_check | completed, 2 s | completed, 3 s | completed, 2 s | completed, 2 s |

The times are CPU seconds of the whole signoff sim, measured with the machine shared by other simulations. The vco, peak_det_check, pump_check and package_check runs were made before --schematic was added to the target. None of their cells has a layout, and signoff listed every one of them as schematic.

Three things failed at the crossings on the schematic of commit dddd5c5, and the drawn blocks miss their rows there as they do at the sign-off corners (see the last section).

- The project row band_budget was missed at ss_1v71_m40C, at -27.2 MHz. The tuning curve flattens at the top of the window when slow and cold. With varactor piece 5 on tap 23 and pieces 3 and 5 resized (commit f296a38) the same testbench at that crossing reads +6.3 MHz, but that change came with the lower-impedance varactor ladder, which was not kept (doc/notes/osc-varactor-bias-not-kept.md), so the row is missed again. The note *Band-choice budget missed when slow and cold* gives the terms and the three attempts.
- The divider check did not complete at ss_1v71_m40C. vco_buf passes no full clock above about 5.0 GHz at 0.3 V a side there, below that crossing's top frequency of 5.162 GHz, and none at the amp_ok swing. The note *Clock buffer stops above 5.0 GHz when slow and cold* gives the runs.
- At ss_1v71_125C_rclow the divider check completed, but its stress frequency reached only 1.02 times that crossing's top frequency of 5.579 GHz. Diagnostic runs of the same deck show qdiv dividing at 1.05 and missing at 1.075 times it. The note *Divider margin short with slow transistors and fast passives* gives the runs.

The vco and divider check testbenches were run again on the low-Vt divider with its drawn wire budget (see *Dividers with the wire budget* below). The vco bench printed the same figures, and the divider check now misses the margin at both slow crossings.

Every other row of the schematic testbenches holds at every crossing. The two failures that remain stand in signoff/pending as the project's rows crossing_clock_buffer_cold and crossing_divider_margin_rclow, so CI prints them. The row crossing_band_budget_cold left that list when the crossing met band_budget.

### Oscillator

vco bench, schematic, commit dddd5c5. Rows band_low, band_high, band_overlap and oxide_stress are the specification's, and band_budget is the project's.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| band_low_ghz | 4.357 | 4.818 | 4.827 | 4.333 | at most 4.85 (band_low) | yes |
| band_high_ghz | 5.162 | 5.591 | 5.579 | 5.141 | at least 5.03 (band_high) | yes |
| overlap_pct | 479.0 | 630.8 | 650.3 | 460.4 | at least 33.4 (band_overlap) | yes |
| oxide_v | 1.749 | 1.735 | 1.735 | 1.924 | at most 1.95 (oxide_stress) | yes |
| budget_spare_mhz | -27.18 | 17.64 | 10.24 | 37.40 | at least 0 (band_budget) | **no** at ss_1v71_m40C |
| amp_mv_code1 | 86.09 | 114.4 | 112.2 | 125.7 | no row |  |
| amp_mv_code2 | 171.2 | 256.9 | 241.5 | 232.2 | no row |  |
| amp_mv_code3 | 233.6 | 350.4 | 329.4 | 310.9 | no row |  |
| amp_mv_code4 | 279.1 | 415.2 | 390.9 | 370.3 | no row |  |
| amp_mv_code5 | 317.4 | 464.1 | 439.1 | 419.0 | no row |  |
| amp_mv_code6 | 347.7 | 500.5 | 474.6 | 456.7 | no row |  |
| amp_mv_code7 | 373.5 | 529.6 | 503.4 | 486.9 | no row |  |
| core_ma_code1 | 1.176 | 1.589 | 1.492 | 1.548 | no row |  |
| core_ma_code2 | 2.019 | 2.727 | 2.552 | 2.660 | no row |  |
| core_ma_code3 | 2.669 | 3.587 | 3.361 | 3.516 | no row |  |
| core_ma_code4 | 3.154 | 4.213 | 3.950 | 4.165 | no row |  |
| core_ma_code5 | 3.567 | 4.698 | 4.424 | 4.700 | no row |  |
| core_ma_code6 | 3.898 | 5.069 | 4.783 | 5.121 | no row |  |
| core_ma_code7 | 4.181 | 5.369 | 5.076 | 5.465 | no row |  |
| core_mw_trim | 7.149 | 7.205 | 7.564 | 8.884 | no row |  |
| kvco_mhz_v | 332.8 | 257.4 | 259.6 | 278.5 | no row |  |
| kvco_min_mhz_v | 133.5 | 203.0 | 187.5 | 254.2 | no row |  |
| kvco_max_mhz_v | 333.1 | 258.2 | 260.2 | 312.5 | no row |  |
| step_mhz | 47.05 | 31.66 | 30.78 | 47.07 | no row |  |
| tail_shift_mhz | 15.79 | -2.496 | 1.951 | 0.4185 | no row |  |
| trim_shift_mhz | 15.79 | 1.183 | 3.104 | 2.702 | no row |  |
| step_back_shift_mhz | 1.494 | -0.0407 | 0.1131 | -0.3479 | no row |  |
| drift_mhz | -38.91 | -36.85 | -37.77 | -29.80 | no row |  |
| band_5g | 1 | 13 | 13 | 0 | no row |  |
| vtune_5g_v | 0.8481 | 0.9049 | 0.8678 | 0.8108 | no row |  |
| start_code | 2 | 2 | 2 | 2 | no row |  |
| trim_code | 7 | 4 | 5 | 5 | no row |  |
| vtune_cap_ff | 615.5 | 671.3 | 666.3 | 693.7 | no row |  |
| load_margin_ff | 81.11 | 271.1 | 266.8 | 69.27 | no row |  |

The vco bench was run again at the four crossings on commit 8925bdc (schematic, the low-Vt divider's branch before vco_buf became one subcircuit with the same two chains). It printed the figures of the table above to their last shown digit, for example band_high_ghz 5.1621, 5.5912, 5.5785 and 5.1415 and budget_spare_mhz -27.177, 17.64, 10.245 and 37.396, in 111, 114, 106 and 130 s of CPU.

At ss_1v71_m40C and ff_1v89_m40C_rchigh, where the capacitors are high, 5.0 GHz lies in band 1 and band 0, near the top of the bank, and the top band reaches 5.162 and 5.141 GHz. At the two crossings with low capacitors the top band reaches 5.58 to 5.59 GHz, which is what the dividers must then follow.

The vco bench was run again at the four crossings with the varactors and bias network of commit f296a38 (schematic), which were not kept. Every row held at each of them.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh |
|---|---|---|---|---|
| band_low_ghz | 4.353 | 4.806 | 4.815 | 4.329 |
| band_high_ghz | 5.172 | 5.581 | 5.571 | 5.134 |
| overlap_pct | 517.7 | 649.2 | 677.2 | 459.5 |
| oxide_v | 1.750 | 1.732 | 1.732 | 1.923 |
| budget_spare_mhz | 6.31 | 31.51 | 34.31 | 36.78 |
| kvco_mhz_v | 329.8 | 255.9 | 259.1 | 264.5 |

### Oxide margin at the fast corner (finding V1-7)

The review of v0.1, finding V1-7, found 20 mV of gate-oxide margin at the fast corner and left it to be judged at the crossings. The specification's row oxide_stress allows at most 1.95 V between the gate and the source, drain or body of any device of the oscillator, at the top tail code and a coil Q of 12.

| corner | largest gate-oxide voltage, V | device | margin, mV | source |
|---|---|---|---|---|
| ss_1v71_m40C | 1.749 | vco_buf power-down clamp (xbufn.xoff8), gate to drain | 201 | vco bench, schematic, commit dddd5c5 |
| ff_1v71_125C | 1.735 | bank switch (xbank.xs8), gate to drain | 215 | vco bench, schematic, commit dddd5c5 |
| ss_1v71_125C_rclow | 1.735 | bank switch (xbank.xs8), gate to drain | 215 | vco bench, schematic, commit dddd5c5 |
| ff_1v89_m40C_rchigh | 1.924 | vco_buf power-down clamp (xbufp.xoff8), gate to drain | 26 | vco bench, schematic, commit dddd5c5 |
| ff_1v89_m40C | 1.934 | vco_buf power-down clamp | 16 | vco bench, schematic, CI run at commit 311142e |

The row holds at every crossing. The stress follows the supply, so the crossings at 1.71 V are far from the limit, and the high passives at ff_1v89_m40C_rchigh lower the buffer's overshoot slightly (1.924 V against 1.934 V). No crossing is worse than the fast sign-off corner, which stays the worst case at 16 mV of margin. The finding therefore stands as it was rated, minor, with the row oxide_stress guarding it in every CI run. A change that raises a varactor tap or the buffer's swing must be checked against it at ff_1v89_m40C.

The divider check deck, with its stand-in loads, shows the four phases from qdiv at 1.972 V with a 1.89 V supply at ff_1v89_m40C_rchigh. That is 82 mV over the rail and over the 1.95 V rule where the phases drive the output gate's inputs. No row holds the dividers' outputs to that rule, and the oscillator's row does not reach them.

### Peak detector

peak_det_check, schematic, commit dddd5c5. The tank drive is 4.5 GHz in the first pass and 5.6 GHz in the second. No row reads this testbench. amp_ok is swept from 110 to 190 mV and amp_high from 410 to 490 mV, and every trip and release falls inside its sweep. Each flag changed exactly five times in each pass at every crossing, so neither chatters, and the outputs stay below 0.5 mV in power-down.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| input_ff_p | 4.019 | 3.490 | 3.521 | 3.914 | no row |  |
| input_ff_n | 4.019 | 3.490 | 3.521 | 3.914 | no row |  |
| rpar_kohm_p | 75.34 | 69.24 | 65.03 | 79.77 | no row |  |
| rpar_kohm_n | 75.34 | 69.24 | 65.03 | 79.77 | no row |  |
| freq_ghz | 4.500 / 5.600 | 4.500 / 5.600 | 4.500 / 5.600 | 4.500 / 5.600 | no row |  |
| ok_trip_mv | 155.0 | 150.0 | 155.0 | 155.0 | no row |  |
| ok_release_mv | 140.0 | 145.0 | 140.0 | 140.0 | no row |  |
| high_trip_mv | 435.0 | 460.0 | 465.0 | 450.0 | no row |  |
| high_release_mv | 425.0 | 455.0 | 455.0 | 440.0 | no row |  |
| settle_ns | 4.153 / 4.155 | 4.180 / 4.182 | 4.499 / 4.502 | 3.693 / 3.694 | no row |  |
| swing_ff | 3.638 / 3.632 | 3.284 / 3.276 | 3.287 / 3.278 | 3.583 / 3.578 | no row |  |
| swing_rpar_kohm | 70.26 / 68.76 | 65.62 / 64.51 | 61.48 / 60.51 | 74.67 / 73.02 | no row |  |
| ok_edges | 5 | 5 | 5 | 5 | no row |  |
| high_edges | 5 | 5 | 5 | 5 | no row |  |
| power_uw | 77.23 / 77.23 | 87.04 / 87.04 | 82.00 / 81.99 | 90.43 / 90.42 | no row |  |
| pd_power_uw | 11.76 / 11.76 | 19.17 / 19.17 | 9.049 / 9.049 | 55.84 / 55.84 | no row |  |
| pd_out_mv | 0.1307 / 0.1329 | 0.4206 / 0.4309 | 0.1606 / 0.1517 | 0.1768 / 0.1904 | no row |  |
| wake_ns | 28.76 / 28.74 | 28.70 / 28.65 | 28.37 / 28.32 | 35.21 / 35.17 | no row |  |
| oxide_v | 1.545 / 1.545 | 1.535 / 1.535 | 1.532 / 1.532 | 1.665 / 1.665 | no row |  |

### Dividers

divider_check, schematic of vco_buf, qdiv and div16, commit dddd5c5. Each cell gives the figure at 5.0 GHz and then at the stress frequency, which the deck picks from the supply: 5.67 GHz at 1.71 V and 6.12 GHz at 1.89 V. That is 1.10, 1.01, 1.02 and 1.19 times the top frequencies of the four crossings, in the order of the columns. No row reads this testbench. The dividers' margin row, div_margin, is read from the divider bench, which is not among the crossings' testbenches.

The run at ss_1v71_m40C failed at the stress frequency (void), because the clock stopped and the deck's measures found nothing. signoff voids the whole run, so its 5.0 GHz figures below are given for diagnosis only.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| cin_ff | 5.523 | 3.663 | 3.911 | 5.004 | no row |  |
| duty_pct | 51.57 / void | 52.46 / 52.89 | 50.65 / 51.03 | 50.85 / 51.49 | no row |  |
| ckp_peak_v | 1.665 / void | 1.711 / 1.667 | 1.617 / 1.551 | 1.912 / 1.869 | no row |  |
| ckp_floor_v | 0.0615 / void | 0.0368 / 0.0697 | 0.0730 / 0.1468 | 0.0132 / 0.0385 | no row |  |
| duty_pct_i | 51.49 / void | 50.64 / 50.79 | 49.82 / 50.27 | 50.07 / 50.14 | no row |  |
| duty_pct_q | 50.31 / void | 50.83 / 50.98 | 49.65 / 48.63 | 50.17 / 50.29 | no row |  |
| duty_pct_ib | 49.54 / void | 50.72 / 50.97 | 49.68 / 47.30 | 49.98 / 50.15 | no row |  |
| duty_pct_qb | 49.96 / void | 50.54 / 50.77 | 49.59 / 47.38 | 49.87 / 49.99 | no row |  |
| high_v_i | 1.803 / void | 1.780 / 1.779 | 1.780 / 1.772 | 1.972 / 1.972 | no row |  |
| high_v_q | 1.802 / void | 1.779 / 1.780 | 1.779 / 1.767 | 1.973 / 1.973 | no row |  |
| high_v_ib | 1.801 / void | 1.780 / 1.780 | 1.780 / 1.769 | 1.972 / 1.973 | no row |  |
| high_v_qb | 1.801 / void | 1.779 / 1.780 | 1.779 / 1.766 | 1.972 / 1.972 | no row |  |
| low_v_i | -0.0586 / void | -0.0186 / -0.0185 | -0.0259 / -0.0238 | -0.0298 / -0.0299 | no row |  |
| low_v_q | -0.0592 / void | -0.0187 / -0.0186 | -0.0260 / -0.0246 | -0.0299 / -0.0299 | no row |  |
| low_v_ib | -0.0572 / void | -0.0187 / -0.0186 | -0.0261 / -0.0242 | -0.0299 / -0.0299 | no row |  |
| low_v_qb | -0.0591 / void | -0.0187 / -0.0187 | -0.0266 / -0.0253 | -0.0297 / -0.0299 | no row |  |
| iq_i_q_ps | 1.073 / void | 0.6325 / 0.6718 | 1.712 / 5.190 | 0.2325 / 0.1819 | no row |  |
| iq_q_ib_ps | 1.503 / void | -0.5235 / -0.6482 | -0.9710 / 0.8793 | -0.0092 / -0.1938 | no row |  |
| iq_ib_qb_ps | -1.028 / void | 1.169 / 1.135 | 1.274 / 1.657 | 0.5905 / 0.6594 | no row |  |
| iq_qb_i_ps | -1.577 / void | -1.250 / -1.134 | -1.899 / -7.503 | -0.8120 / -0.6626 | no row |  |
| iq_error_ps | 1.577 / void | 1.250 / 1.135 | 1.899 / 7.503 | 0.8120 / 0.6626 | no row |  |
| a_to_b_ps | 110.1 / void | 85.20 / 84.37 | 103.9 / 190.7 | 68.48 / 68.48 | no row |  |
| a_to_b | 1.101 / void | 0.8520 / 0.9568 | 1.039 / 2.163 | 0.6848 / 0.8382 | no row |  |
| fb_period_ns | 6.400 / void | 6.400 / 5.644 | 6.400 / 5.644 | 6.400 / 5.229 | no row |  |
| fb_lag_cycles | 19.07 / void | 17.99 / 18.26 | 19.10 / 19.51 | 17.71 / 18.10 | no row |  |
| fb_ripple_ps | 1227 / void | 797.7 / 797.8 | 1239 / 1239 | 685.8 / 685.9 | no row |  |
| cclk_after_fb_ps | 242.0 / void | 144.0 / 144.0 | 240.9 / 240.9 | 121.7 / 121.7 | no row |  |
| p_buf_mw | 2.204 / void | 3.795 / 4.042 | 2.972 / 3.036 | 4.461 / 5.022 | no row |  |
| p_qdiv_mw | 3.078 / void | 3.482 / 3.913 | 3.303 / 3.638 | 3.974 / 4.825 | no row |  |
| p_div16_mw | 0.2733 / void | 0.2999 / 0.3399 | 0.2918 / 0.3268 | 0.3391 / 0.4108 | no row |  |

At 5.0 GHz the chain divides at every crossing with at most 1.9 ps of spacing error. At ff_1v71_125C a diagnostic run of the same deck at 6.15 GHz, 1.1 times that crossing's top frequency, divided correctly.

### Dividers with the wire budget

divider_check, schematic of vco_buf, qdiv and div16, commit 6ad5269: qdiv with its t, u and cross pair NMOS on low-Vt devices, the drawn wire budget on qdiv's inner nodes and clocks, and vco_buf as one subcircuit holding the two unchanged chains. The deck runs at 5.0 GHz, then at 1.1 times the crossing's f_top at the trimmed swing (0.3 V a side) and at the amp_ok swing (0.15 V a side), and prints margin_ratio 1.1 when both stress passes divide. Each cell gives the figure at 5.0 GHz and then at the trimmed-swing stress pass.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| stress frequency, GHz | 5.678 | 6.150 | 6.137 | 5.656 | 1.1 times f_top | |
| divides | 0 / 0 | 1 / 1 | 1 / 0 | 1 / 1 | | |
| margin_ratio | 0 | 1.1 | 0 | 1.1 | at least 1.1 (as div_margin, no row here) | **no** at both slow crossings |
| iq_error_ps | void | 1.081 / 1.138 | 14.08 / void | 0.702 / 0.590 | at most 3 (as iq_corners, no row here) | **no** at both slow crossings |
| ckp_peak_v | void | 1.666 / 1.574 | 1.567 / void | 1.875 / 1.838 | | |
| ckp_floor_v | void | 0.055 / 0.134 | 0.107 / void | 0.018 / 0.043 | | |
| high_v_i | void | 1.781 / 1.779 | 1.774 / void | 1.977 / 1.977 | | |
| p_qdiv_mw | void | 3.987 / 4.797 | 3.671 / void | 4.563 / 5.133 | | |
| CPU of the run, s | 101 | 125 | 114 | 142 | | |

At ss_1v71_m40C the chain no longer divides even at 5.0 GHz, where the first design still did, and at ss_1v71_125C_rclow it divides at 5.0 GHz with 14.1 ps of spacing error and misses the stress frequency. Both follow from the wire budget on Z and Y, which the slow clocks of the present vco_buf cannot carry (the note *Divider behind the drawn wire budget at the slow corner*). The two fast crossings divide at 1.1 times their top band at both swings, and at ff_1v89_m40C_rchigh the phases still peak 87 mV over the 1.89 V supply.

### Detector, pump, filter and bias

pump_check, schematic, commit dddd5c5. Rows refloss_hold, refloss_arm, late_threshold and late_flag are the project's. The design rules of the design review, row DR-3, are given where they apply and are not rows.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| refloss_step_mv | 6.110 | 5.184 | 6.573 | 4.516 | at most 10 (refloss_hold) | yes |
| arm_hold_step_mv | 6.110 | 5.184 | 6.573 | 4.516 | at most 10 (refloss_arm) | yes |
| late_threshold_ns | 1.945 | 1.119 | 1.294 | 1.473 | at least 0.45 (late_threshold) | yes |
| late_flag_ok | 1 | 1 | 1 | 1 | at least 1 (late_flag) | yes |
| mismatch_pct | 1.400 | 1.515 | 1.284 | 1.820 | at most 2, DR-3 (no row) | yes |
| reset_pulse_ps | 401.5 | 270.6 | 395.7 | 223.4 | at most 450 at slow, DR-3 (no row) | yes |
| offset_ps | 3.950 | 2.339 | 1.704 | 0.9087 | at most 10, DR-3 (no row) | yes |
| filter_r_kohm | 9.056 | 7.559 | 7.395 | 9.257 | no row |  |
| icp_up_ua | 177.1 | 209.3 | 221.8 | 179.0 | no row |  |
| icp_dn_ua | 179.4 | 207.1 | 224.0 | 176.3 | no row |  |
| icp_up_ua_0v60 | 176.6 | 208.7 | 221.5 | 178.3 | no row |  |
| icp_dn_ua_0v60 | 176.8 | 205.6 | 221.4 | 175.1 | no row |  |
| icp_up_ua_1v10 | 176.8 | 208.6 | 220.5 | 178.9 | no row |  |
| icp_dn_ua_1v10 | 179.3 | 207.1 | 223.4 | 176.7 | no row |  |
| mismatch_signed_0v60 | -0.1581 | 1.515 | 0.0715 | 1.820 | no row |  |
| mismatch_signed_0v85 | -1.298 | 1.047 | -0.9712 | 1.531 | no row |  |
| mismatch_signed_1v10 | -1.400 | 0.7287 | -1.284 | 1.243 | no row |  |
| icp_r_product | 1.614 | 1.573 | 1.648 | 1.645 | no row |  |
| late_threshold_up_ns | 1.945 | 1.119 | 1.294 | 1.473 | no row |  |
| late_threshold_dn_ns | 1.966 | 1.135 | 1.313 | 1.490 | no row |  |
| late_after_up_v | 1.710 | 1.710 | 1.710 | 1.890 | no row |  |
| late_after_clear_v | 6.5e-09 | 0.00022 | 9.6e-06 | 4.8e-08 | no row |  |
| late_after_dn_v | 1.710 | 1.710 | 1.710 | 1.890 | no row |  |
| fb_lag_ps | 3.950 | -2.339 | 1.704 | -0.9087 | no row |  |
| fasthold_trip_ns | 3.446 | 2.415 | 2.809 | 2.687 | no row |  |
| fasthold_step_mv | 6.155 | 5.183 | 6.568 | 4.553 | no row |  |
| late_lock_mv | 0.00063 | 0.2207 | 0.0113 | 0.00049 | no row |  |
| late_set_ns | 3.506 | 2.466 | 2.866 | 2.727 | no row |  |
| refloss_glitch_ua | 0.0153 | 0.0094 | 0.0084 | 0.0113 | no row |  |
| refloss_tristate_min_v | 1.706 | 1.707 | 1.706 | 1.887 | no row |  |
| hold_droop_mv | 0 | 0.0027 | 0.0022 | 0 | no row |  |
| hold_current_ua | 0.0032 | 0.0057 | 0.005 | 0.0045 | no row |  |
| preset_settle_ns | 1210 | 836.8 | 823.3 | 1330 | no row |  |
| arm_hold_trip_ns | 3.446 | 2.415 | 2.809 | 2.687 | no row |  |

The product of pump current and filter resistor stays within 1.57 to 1.65 V, as at the sign-off corners (the design review, row DR-1), so the loop gain tracks the resistor corner.

### Decoupling and package

package_check, schematic, commit dddd5c5. Rows package_q_vdda and package_q_vddd are the project's. The deck holds only capacitors and the package model, so its figures depend on the capacitor corner alone.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| package_q_vdda | 1.612 | 1.646 | 1.646 | 1.612 | at most 3 (package_q_vdda) | yes |
| package_q_vddd | 1.608 | 1.637 | 1.637 | 1.608 | at most 3 (package_q_vddd) | yes |
| decap_vdda_pf | 334.9 | 266.9 | 266.9 | 334.9 | no row |  |
| package_f_vdda_mhz | 209.1 | 238.7 | 238.7 | 209.1 | no row |  |
| package_peak_vdda_ohm | 4.533 | 5.082 | 5.082 | 4.533 | no row |  |
| package_f_vddd_mhz | 202.0 | 229.3 | 229.3 | 202.0 | no row |  |
| package_peak_vddd_ohm | 4.413 | 4.893 | 4.893 | 4.413 | no row |  |

## Quadrature divider and output gate

These two blocks are drawn, so their own testbenches run on the extracted layouts, each through its own crossing configuration (crossings/qdiv.toml and crossings/outgate.toml, which include signoff/qdiv.toml and signoff/outgate.toml). The spacing testbench drives qdiv alone from 40 ps clock edges through 560 ohm and loads it with the drawn output gate, once without mismatch. The pulse testbench switches the drawn gate through gating and bypass. Both ran at commit ea38d46.

| figure | ss_1v71_m40C | ff_1v71_125C | ss_1v71_125C_rclow | ff_1v89_m40C_rchigh | limit | holds |
|---|---|---|---|---|---|---|
| spacing: iq_error_ps | does not divide at 5.0 GHz | 10.00 | does not divide at 5.0 GHz | 8.91 | at most 3 (spacing) | **no** |
| pulse: narrowest pulse before the testbench stopped, ps | 32.8 (oq, bypass) | 145.0 (oi, gating) | 86.5 (oqb, bypass) | 168.3 (oq, gating) | at least 180 (pulse) | **no** |
| CPU of the run, s | 44 and 136 | 36 and 132 | 38 and 132 | 40 and 135 | | |

Neither block holds its row on its extracted layout at the sign-off corners either, and the crossings add nothing new in kind. At the two slow crossings the drawn divider stops dividing even from the ideal clock source, and the gate's enable chain misses its clock windows at every crossing, so the pulse testbench stops at its first missing switch (a gate not yet open when the lanes should run, or not yet closed). The causes are in the notes on the divider's wire load and on the gate's enable timing. The same two blocks as schematics are covered by the divider check above and by the gate testbench at the sign-off corners.

## What the crossings leave out

The gate, qdiv, loop, loop_whole, model, noise, power and logic benches of the IP were not run at the crossings. Bandwidth, peaking, lock time, reference spur, the IP's I/Q spacing, the dividers' margin row, the narrowest lane pulse with the real dividers, phase noise and power are therefore not judged here.
