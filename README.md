# fujclk

fujclk is a 5.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V (±5 %, -40 to 125 °C). It multiplies a 156.25 MHz reference by 32 and delivers four phases of 2.5 GHz (I, Q, Ib, Qb) to the data and edge samplers of four half-rate 5 Gb/s receive lanes. The oscillator is an NMOS cross-coupled LC core with nfet_01v8 MOS varactors and a 4-bit MIM bank. Its tail carries a low-Q coil resonant at twice the carrier, returned to a bypass capacitor through a small resistor that degenerates the filter's Q, with a 3-bit switched resistor below it that sets the core current. A sequencer in SystemVerilog starts the oscillator, trims its current, picks one of sixteen bands, closes the loop, declares lock and holds the tuning voltage through a loss of the reference. A behavioural model of the loop, fitted to the transistor blocks at each corner and running the sequencer through d_cosim, gives lock time, relock, bandwidth and peaking.

This is v0.3. Every analog block is hand-written SPICE of kit devices, and the IP carries its own supply decoupling. The quadrature divider is drawn by a hand-placed script and the output gate by the earlier row module. Both are checked by Magic and netgen and extracted, but their extracted netlists do not hold the rows yet, so the IP's benches still simulate both as schematics (see Drawn blocks). The logic goes through the OpenROAD flow in v0.4.

```
              tank_coil, pi model                         tail_coil, pi model
              (the integrator's)                          (the integrator's)
                │          │          │                       │              │
             tank_p     tank_n     tank_ct                tail_top       tail_bot
    ┌───────────┼──────────┼──────────┼───────────────────────┼──────────────┼─────────────┐
    │ fujclk    │          │          └─ vdda                 │              │             │
    │           └──────────┴── vco_core + cap_bank ───────────┘              └─ tail_dac   │
    │                               ▲ vtune  │  ╲ peak_det ─► amp_ok, amp_high             │
ref─┼──► pfd ─► cp ─► loop_filter ──┘        ▼                                             │
    │    ▲      │ late                 vco_buf (P, N)                                      │
    │    │      ▼                          │                                               │
    │    │  sequencer (lclk = ref/2)       ▼                                               │
    │    └── fb 156.25 MHz ◄─ div16 ◄─── qdiv ─► I Q Ib Qb ─► outgate ─► lane_buf ×16 ─────┼─► clk_i0 .. clk_qb3
    │             cclk 78.125 MHz ┘                    ref (bypass) ┘                      │
    └──────────────────────────────────────────────────────────────────────────────────────┘
```

The two coils are not part of the IP. The integrator supplies each as a pi model and joins it to the IP's pins (see Coils).

## Results

Every figure below was made by a CI rehearsal of `make test` (`.ci/run` on a clean clone with an empty HOME, 8 cores) on 2026-12-22 at commit f15c205, one bench at each corner (ss_1v71_125C, tt_1v80_27C, ff_1v89_m40C); build/signoff/fujclk/spec/table.md holds the same figures after a run. The source column says whether a figure comes from the schematic (hand-written subcircuits of kit devices, no layout extracted), from the behavioural model fitted to the schematic blocks at that corner, or from an estimate of the noise budget. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. In that run the logic bench read model values refit to the present blocks, which the model bench wrote during the run, and failed 3 of its 13 cases, so that rehearsal ended SIGNOFF FAIL. The commit after it stops a sign-off run from rewriting those values, and the logic bench on the committed values then gave 13 cases and no failure (logic bench at tt_1v80_27C, commit 1bf164a; doc/notes/logic-bench-refit-values.md). The rows in signoff/pending are not met or not built, each with its reason, and CI prints that list at its end.

| row | ss | tt | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest band at 0.40 V, GHz | 4.346 | 4.570 | 4.810 | at most 4.85 | vco | schematic |
| highest band at 1.30 V, GHz | 5.123 | 5.357 | 5.619 | at least 5.03 | vco | schematic |
| band overlap, % of step | 460 | 555 | 707 | at least 33.4 | vco | schematic |
| largest gate-oxide voltage, coil Q 12, top tail code, V | 1.730 | 1.830 | 1.934 | at most 1.95 | vco | schematic |
| band-choice budget spare, MHz (project row band_budget) | 8.9 | 39.9 | 37.3 | at least 0 | vco | schematic |
| Kvco at 5.0 GHz, MHz/V | 283 | 277 | 233 | | loop | schematic |
| lock after reset release, µs | 19.30 | 19.30 | 19.09 | at most 25 | model | model |
| closed-loop bandwidth, MHz | 2.65 | 2.71 | 2.48 | 2 to 5 | model | model |
| peaking, dB | 0.88 | 1.08 | 1.47 | at most 2 | model | model |
| relock after a 1 µs reference loss, phase error within 20 ps, µs (stretch) | 1.49 | 1.20 | 0.93 | at most 3 | model | model |
| integrated jitter 10 kHz to 40 MHz, ps rms | | 0.349 | | at most 1.5 (stretch 1.0) | noise | estimate |
| locked phase noise at 1 MHz, dBc/Hz | | -107.8 | | | noise | estimate |
| free-running phase noise at 1 MHz at the lock point, dBc/Hz | | -111.7 | | | noise | estimate |
| free-running FoM at 1 MHz at the lock point, dB (project row osc_fom) | | 176.2 | | at least 181 | noise | estimate, open |
| supply pushing through the varactor taps, MHz/V | | -194.5 | | | noise | estimate |
| tail filter gain at 1 MHz, least of bottom, middle, top, dB (project row tail_filter) | | -1.29 | | at least 1 | noise | estimate, open |
| reference spur, dBc | -66.8 | -70.2 | -76.1 | at most -42 | pfdcp | schematic, fitted Kvco; ff from the bench run after the rehearsal |
| I/Q spacing error, nominal, ps (row iq_corners) | 1.51 | 0.83 | 0.57 | at most 3 | qdiv | schematic |
| I/Q spacing error, 20 mismatch samples, ps | | 0.47 to 7.30 | | at most 3 | qdiv | schematic, open (4 of 20 over) |
| lane I/Q spacing error, 20 mismatch samples, ps (stretch) | | 2.59 to 9.53 | | at most 3 | qdiv | schematic, missed |
| divider margin over the top oscillator frequency (project row div_margin) | 1.1 | 1.2 | 1.2 | at least 1.1 | qdiv | schematic |
| divider margin at the crossing ss_1v71_m40C (signoff/cold.toml) | | | | at least 1.1 | divider_check | schematic, 0, open |
| narrowest lane pulse, ps | 189.5 | 191.9 | 193.5 | at least 180 | gate | schematic |
| power in lock, sixteen loaded lanes, mW | | 30.9 | | at most 50 | power | schematic |
| phase error over the last ten cycles of the settling run, ps | 7.36 | 6.76 | 8.70 | at most 20 | loop | schematic detector, pump, filter, bias; fitted oscillator and dividers |
| start error of the settling run, ps | 327.3 | 327.3 | 327.1 | at least 200 | loop | as above |
| settling to 20 ps, µs | 0.32 | 0.42 | 0.54 | | loop | as above |
| ten whole-deck cycles: start and largest error, ps | 15.1, 15.1 | 15.0, 15.0 | 15.0, 15.0 | at most 20 | loop | schematic, whole IP |
| ten whole-deck cycles: oscillator cycles between fb edges | 32 | 32 | 32 | exactly 32 | loop | schematic, whole IP |
| ten whole-deck cycles: sign of the correction | +1 | +1 | +1 | +1 | loop | schematic, whole IP |
| fb's 10 to 90 % edge at the detector, ps | 80.3 | 65.0 | 53.2 | at most 100 | loop | schematic, whole IP |
| vdda ripple at the pump in lock, mV peak to peak | 0.66 | 0.80 | 0.95 | at most 10 | loop | schematic, whole IP |
| model against the ten whole-deck cycles, % of the start error | 14.7 | 7.5 | 6.4 | at most 20 | loop | model against schematic |
| the same, model started at the whole deck's C1 voltage, % | 13.0 | 8.9 | 3.8 | | loop | model against schematic |
| supply Q at the die, vdda / vddd | 1.61 / 1.61 | 1.62 / 1.61 | 1.65 / 1.64 | at most 3 | package_check | schematic |
| filter state moved by a reference loss, with hold / with arm alone, mV | 5.74 / 5.74 | 5.26 / 5.26 | 5.00 / 5.00 | at most 10 | pump_check | schematic |
| late threshold, ns | 1.98 | 1.35 | 0.94 | at least 0.45 | pump_check | schematic |
| logic bench: cases, failures, unknown and wrong outputs in reset | | 13, 0, 0, 0 (commit 1bf164a) | | at least 6, 0, 0, 0 | logic | model with the committed typical values, Icarus |
| CPU of the loop bench (presets, tune, ten cycles, settling, model), s | 560 | 588 | 634 | | loop | |

The loop bench finds its presets on the transistor oscillator at its corner (tail trim, band at 0.85 V, vtune for 5.0 GHz), then runs the whole transistor deck open for 17 ns to measure the tank's start-up kick on C2 and the whole IP's frequency, which runs above the oscillator alone at the same voltage on C1. Ten reference cycles of the whole transistor deck then start 15 ps from lock: the deck runs until its own first feedback edge after the divider release and places the reference in the same run. These cycles give the count, the sign of the correction, fb's edge at the detector and the ripple of vdda at the pump. Settling from a reference 350 ps late runs with the oscillator and dividers fitted at the corner (with the transistor divider's measured latency and fb edge) around the detector, pump, filter and bias on transistors, because the whole deck takes about 6 s of CPU a simulated nanosecond even with KLU. Last, the behavioural model runs from the ten cycles' own state, with the tuning curve measured on the transistor oscillator at the lock band and moved by the whole IP's offset from the open run, and with the latency and fb edge of the whole deck. model_error_pct compares the two cycle by cycle with the model started at its own lock voltage, and model_error_held_pct with the model started at the whole deck's C1 voltage at lock. At tt_1v80_27C the whole IP ran 1.66 MHz above the oscillator alone, the model's vtune at lock read 0.8024 V against the whole deck's 0.8025 V, model_error_pct read 6.8 % and model_error_held_pct 8.2 % (loop bench on this branch, model against schematic). The same bench at ss_1v71_125C and ff_1v89_m40C measured offsets of 1.01 and 0.69 MHz, put the model's lock within 0.2 mV of the whole deck's, and read model_error_pct 14.1 and 8.7 % and model_error_held_pct 12.3 and 5.9 %, with every loop row met at all three corners. Before the model took the offset, at commit dc48f52, its lock voltage was 0.8084 V and model_error_held_pct 87.4 % (doc/notes/loop-model-offset.md). At ff_1v89_m40C the whole deck powers up from pd, because with the dividers running it finds no operating point there (doc/notes/loop-ff-operating-point.md).

The model bench fits the oscillator (band law, tail pull, tuning curve, amp_ok and amp_high against band and code), the dividers, the pump, the detector and the filter at its corner, and runs the behavioural loop with the sequencer through d_cosim from reset release to lock, then through a 1 µs loss of the reference. Bandwidth and peaking come from the loop equations with the fitted values (fujclk/loop.py). The model bench's relock is the time from the reference's return until the phase error stays within 20 ps. Lock is declared again only after a whole 256-cycle window from the re-close, 3.51 µs after the reference returns in the sequencer's second-loss case (logic bench at commit b3ecb8f, model, doc/sequencer.md), so read as lock_time reads lock, relock misses the stretch row's 3 µs. Note that this fit, and so model/params/, is of the oscillator alone. Only the loop bench runs the whole IP, so the model bench's model runs below the whole IP at the same vtune by the loop bench's offset (0.69 to 1.66 MHz over the three corners). The logic bench closes the sequencer's loops around the model with the typical corner's fitted values (model/params/tt_1v80_27C.spice). On this branch it runs thirteen cases in three decks: a normal start, bypass and back, a 1 µs loss in lock, a second loss 36 ns after the relock's close, power-down from lock, a loss before the first lock, amp_high after the final decision, a loss 10 ns after the first close, a recalibration from lock, a band that cannot lock and the failure at its second timeout, a calibration that cannot succeed and a power-down written in bypass. doc/sequencer.md gives each case's result.

The model's late flag now lets set win over clear, as the transistor pump does (review of v0.2, V2-16). The model bench was run again at tt_1v80_27C on this branch at commit 6e4d503 and gave lock 19.30 µs after reset release and relock 1.20 µs after a 1 µs loss, the same as the CI run, and its fit rewrote model/params/tt_1v80_27C.spice with slightly different values on the present blocks, which the logic bench now uses. The slow and fast corners were not run again. The logic bench, with two planted faults of the logic now (search_direction and recount_direction, each caught by logic_bench), took 186 s of CPU at tt_1v80_27C on this branch at commit b3ecb8f and its faults 98 and 101 s, against 268 s for the bench and 227 s for its one fault at commit dc48f52, measured the same way on a loaded machine (doc/notes/logic-bench-cpu.md).

The noise bench is an estimate. It combines .noise at the oscillator's bias points over the cycle with the impulse sensitivity function from charge kicks, the DC sensitivity of the tail node and of every sensed bias node from pushes on copies of the oscillator, and the pump, filter resistor, detector and divider noise through the loop's transfer functions with the values measured at the corner. It is not a noise simulation of the loop. Every device is counted, and the bench fails if the devices do not add up to ngspice's total within 1 % or if a noisy element reaches neither the tank nor a sensed bias node. You run it with `make noise`, which also draws doc/phase_noise.png. The figures here come from the bench at tt_1v80_27C at commit e859811 (schematic), with a lower-impedance varactor ladder that was not kept, because it moved model_agreement at ss_1v71_125C to 26.5 % (doc/notes/osc-varactor-bias-not-kept.md). With the present 24 × 5 kOhm ladder the bench read -111.7 dBc/Hz and a FoM of 176.2 dB at commit e133a5b. With the ladder that was not kept the free-running oscillator reads -116.7 dBc/Hz at 1 MHz at the lock point, of which the pair sets 45 %, the tank coil 24 % and the varactor bias network 21 %, and its FoM of 180.0 dB at 11.58 mW of vdda misses the project row osc_fom (doc/notes/noise-bias-nodes.md). The varactor taps follow vdda and push the frequency by -195 MHz/V. The pump sets most of the locked jitter of 0.35 ps. The same bench compares the free-running oscillator with the tail as designed and with the tail coil shorted at the same code, and there the filter loses by 0.6 to 1.4 dB at typical. The tail coil resonates at twice the carrier, but shorting it puts the bypass on the common source, the tank then swings 15 to 18 % more, and the pair, the coils and the varactor bias all gain from the larger swing (doc/notes/osc-tail-filter.md). The row tail_filter is open after four recorded attempts.

The whole transistor deck's own settling was run again at tt_1v80_27C (`make loop-whole` from a fresh clone with an empty HOME, bench loop_whole, which no row reads) at commit de388e7, whose blocks and benches are those of the CI run above. Started with the reference 350 ps late, the whole transistor loop came within 20 ps of lock after 0.467 µs and held a largest error of 5.5 ps over its last ten reference cycles, with 32 oscillator cycles between feedback edges, a correction of the right sign, fb's edge at 65 ps at the detector and 0.79 mV of ripple on vdda (schematic, whole IP, 4160 s of CPU for the 0.8 µs run with KLU, 4380 s for the bench). The offset of v0.1's whole deck, which drifted to 54.6 ps, is gone with fb's edge. The behavioural model, run from the same start with the loop bench's fit, differed from the whole deck by at most 4.4 % of the start error when started at the oscillator-alone lock voltage and 8.3 % when started at the whole deck's C1 voltage. The plot is doc/lock_transient_whole.png. The run before it, on the blocks of commit 0dc4dff with Sparse 1.3, settled the same way in 0.47 µs to 5.1 ps and took 7719 s of CPU.

![tuning curves](doc/tuning_curves.png)

![lock transient](doc/lock_transient.png)

![lock transient of the whole transistor deck](doc/lock_transient_whole.png)

![phase noise by source](doc/phase_noise.png)

Open, and listed in signoff/pending with their reasons: the tail filter's gain and the oscillator's FoM (above), the I/Q spacing over mismatch samples (4 of 20 samples over 3 ps after four recorded attempts; vco_buf's two chains spread the clock skew by 1.34 ps rms), the divider margin at the crossing ss_1v71_m40C (signoff/cold.toml, margin_ratio 0 after three recorded rebuilds of vco_buf), the other rows missed at the crossings of the specification's ranges (doc/crossings.md), qdiv's drawn wire budget, which the IP's benches do not carry yet, the drawn blocks' rows and their return to the IP's benches (below), the logic bench's dependence on the band boundary when its model values are refit, and the logic's OpenROAD flow (v0.4). The stretch row lane_iq is missed (2.59 to 9.53 ps over the 20 samples), and signoff prints it as a note. A lower-impedance varactor bias met its noise budget but moved model_agreement at ss_1v71_125C to 26.5 %, and it was taken out again (doc/notes/osc-varactor-bias-not-kept.md). Known weaknesses and each failure met on the way are in doc/design_review.rst and doc/notes/.

The CI rehearsal that made the table printed 134.1 minutes of CPU in 43.5 minutes and exited 2 (a first rehearsal at commit 5e0fe6d, with the varactor bias that was taken out again, printed 123.2 minutes in 42.0 minutes). Both figures include the 30 minutes that the stalled pfdcp run described next held one core. In it the pfdcp bench at ff_1v89_m40C ran into signoff's 30-minute limit in its tune deck's operating point, which the low-Vt qdiv taper had made slow to converge, so ref_spur had no figure there. The commit after it starts that deck's clocks low, and the pfdcp bench at ff_1v89_m40C then read -76.1 dBc in 133 s of CPU (commit after 1bf164a, schematic). The four planted faults of signoff/fujclk.toml (swapped_bank_weights, pump_mirror, search_direction, recount_direction) were caught in the first rehearsal at commit 5e0fe6d; in the second the two logic faults could not be judged, because the logic bench failed without them. signoff/qdiv.toml caught its planted clock swap by LVS in both.

## Drawn blocks

qdiv is drawn by hand in layout/qdiv.py, a gdstk script that places every device and wire at coordinates of its own and never reads the schematic. It holds four identical slices, translated, in ring order I, Q, Ib, Qb, with a dummy slice at each end whose devices are tied to their own rail (LVS drops them). Each slice is a core row (the Y and Z stacks, the reset pair and the toggle input or its copy) above a shared vssd rail and a buffer row below it (the t, u and output stages, one half of a cross pair and the div16 copies). In a slice the NMOS and PMOS of a stage share a poly line, series stacks share diffusion with their inner node at poly spacing, and Z, Y, X and t stay on li and met1. ckp and ckn run on met2 trunks over the PMOS with a vssd line between them, and the u nodes reach their cross pair partners two slices away on four met2 tracks of equal length. LVS against blocks/qdiv.spice is the check that the drawing matches it. outgate is still drawn by the row module layout/sky130.py, which reads its schematic and places its devices in rows wired over met2 channels and met3 risers. `make layout` writes the GDS under build/layout/, which is never committed. The pictures are doc/qdiv_layout.png and doc/outgate_layout.png.

In outgate the four phase paths are identical rows, and the synchroniser rows each carry one I-side and one Q-side clock load.

| block | configuration | area (bounding box), um2 | DRC | LVS | row on the extracted layout |
|---|---|---|---|---|---|
| qdiv | signoff/qdiv.toml | 788.4 | clean | match | spacing, at most 3 ps: 2.19 to 10.20 ps over the 20 samples at tt_1v80_27C, every sample divides at tt_1v80_27C; behind vco_buf it does not divide by 2 at ss_1v71_125C (open) |
| outgate | signoff/outgate.toml | 5432.1 | clean | match | pulse, at least 180 ps: the bench stops at a late switch, narrowest 133.8, 86.5 and 168.3 ps before it at tt, ss and ff (open) |

The areas are signoff's (CELL.area_um2), the bounding box of every shape in the drawn GDS. `make layout` prints the frame of the outgate's placed rows and supply straps (5398 µm²), which leaves out the n-well, implants and met3 pins that reach past it. The outgate figures are from the CI run at commit 580c8f9 and the qdiv figures from a signoff run of signoff/qdiv.toml at commit 4843e79, the rows on the extracted layouts. Without mismatch the spacing bench reads 6.66, 12.00 and 4.78 ps at tt_1v80_27C, ss_1v71_125C and ff_1v89_m40C. The extracted qdiv carries 3.20 to 3.43 fF of wire on each Z node, 5.54 to 5.76 fF on each u node and 5.40 and 6.05 fF on ckp and ckn, above the drawn wire budget of 2.5, 3 and 4 fF (doc/notes/div-hand-layout-wire.md). The spacing bench drives qdiv alone from 40 ps clock edges through 560 ohm, which gives the swing and edge that vco_buf gives the schematic divider, and loads it with the drawn output gate, div16's input and 15 fF of wire a phase. The pulse bench drives the drawn gate from phases and a reference with real edges and loads each output with four lane buffers, their samplers and 20 fF of wire.

Neither extracted netlist holds its row yet, and both are left out of signoff/fujclk.toml for that reason. The hand-drawn qdiv divides in every sample, but its wire is over the drawn wire budget on Z, u and the clocks, and in the IP's qdiv bench (a scratch copy of the configuration with a layout key, nominal, tt_1v80_27C) the extracted qdiv behind vco_buf read 5.20 ps of spacing error and a margin of 1.0. Behind vco_buf the drawn qdiv does not divide by 2 at ss_1v71_125C at 5.0 GHz, so the IP does not lock at that corner with the drawn divider. The spacing bench's figures at ss_1v71_125C hold only for its stand-in clock of full-swing 40 ps edges (doc/notes/div-drawn-behind-buffer-slow.md). Runs of the spacing deck with the schematic output gate in place of the drawn one read 0.86 ps nominal for the extracted qdiv against 0.65 ps for its schematic, so the drawn gate's unequal phase loads set most of the spacing bench's error (doc/notes/div-hand-layout-wire.md). In the gate, 5 to 8 fF on every flop node makes the synchronisers miss their clock windows. A hand-placed gate was drawn and not kept, because its track tables were packed by a script and its pulse figures were worse (doc/notes/out-hand-layout-not-kept.md). The gate needs a hand-drawn flop cell with its inner nets inside the cell before it is sized against its extraction.

The IP's schematic benches do not yet carry qdiv's drawn wire budget. With it on every deck, vco_buf's two chains could not drive the divider at ss_1v71_125C (divider margin under 1.0, spacing 16.9 ps and a lane pulse of 144.1 ps there), rows that the schematic meets without it, so the budget waits for a clock buffer that drives it (project row qdiv_wire_in_ip, doc/notes/div-wire-budget-slow-corner.md).

A planted slip of the divider layout, a clock phase swapped (tests/faults/divider_phase.patch, which draws the Q rail's Y stack clock device on ckp), is caught by LVS in signoff/qdiv.toml.

## What you need

The sign-off tool `signoff` must be on PATH. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending. You also need ngspice 45, the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), Magic and netgen (which signoff runs for DRC, LVS and extraction), KLayout, OpenVAF, Icarus Verilog 13, Verilator, Yosys with read_slang, GNU make and Python 3.11. gdstk comes from PyPI with the other pinned packages. The Makefile installs the pinned Python packages of requirements.txt and builds the Icarus image of the sequencer and the model's Verilog-A under build/.

## Running it

Run the closed loop at the typical corner, print its figures and write the lock transient plot to doc/lock_transient.png (732 s of CPU at typical when run from a fresh clone at commit 21b4356 with an empty HOME, where it drew the plot, printed its figures and exited 0):

```
make loop
```

Run the tests, which build the logic, the model and the layouts, run the Python tests and then `signoff run` on every configuration in signoff/ (CI runs exactly this):

```
make test
```

`make help`, or `make` alone, lists every target with one line each and runs nothing. A target that simulates first checks that the kit is under `$PDK_ROOT` and that `CORNER` names one of the three corners, and stops with one line naming the variable to set if not. Other targets run one bench at one corner: `make vco` (and doc/tuning_curves.png), `make noise` (and doc/phase_noise.png), `make model`, `make power`, `make gate`, and `make loop-whole`, which settles the whole transistor deck (4380 s of CPU at typical with KLU, at commit de388e7). Set `CORNER=ss_1v71_125C` or `CORNER=ff_1v89_m40C` to run another corner. `make logic` builds the sequencer's Icarus image and runs its reset test, its own testbench, the Verilator lint and the Yosys synthesis check. `make layout` draws qdiv and outgate (each script takes an output path, and `--help`). `make -j3 crossings` runs each block's shortest bench once at the four crossings of the specification's ranges, outside CI (about 75 minutes of CPU; doc/crossings.md has the results). The varactors' bias network has its own decks outside CI in studies/varbias.toml: `signoff sim studies/varbias.toml varbias --corner tt_1v80_27C` prints the network's phase noise at 1 MHz and the supply pushing, and `varbias_start` in place of `varbias` runs the taps through a cold start. They were written for the lower-impedance ladder that was not kept and do not run on the present core.

## Layout of the project

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a leaf block with the reason for each size beside the device, and the assemblies vco.spice and fujclk.spice |
| logic/ | the sequencer and register block in SystemVerilog, one module a file, and its testbenches |
| benches/ | the command benches with their decks, the package model and the block check decks |
| fujclk/ | the shared bench runner, netlist reading, measurements, loop equations and the model's fit in Python |
| model/ | the behavioural loop (Verilog-A oscillator and pump, d_cosim wrapper of the sequencer), the fitted values of the typical corner, the fitted oscillator of the loop bench's settling run |
| tables/ | gm/ID and delay tables, generated by tools/sizing_tables.py |
| layout/ | the gdstk scripts of the drawn blocks and their row module |
| signoff/ | the sign-off configurations (the IP, qdiv, outgate and the clock path at ss_1v71_m40C), the locked limits and the pending list |
| crossings/ | the configurations of the crossing corners, run by `make crossings` outside CI |
| studies/ | the configuration of the varactor bias decks, run by hand outside CI |
| tools/ | the plot scripts and the generator of the sizing tables |
| doc/ | design review, sequencer and register map, crossings, design notes and plots |
| tests/ | Python tests, the planted faults and their inputs |

## Top-level ports

The top is blocks/fujclk.spice, the analog IP. Its control ports are driven by the sequencer's outputs of the same names (doc/sequencer.md gives the sequencer's own ports and the register map), and the transistor benches drive them from sources through 1 kOhm.

| port | direction | description |
|---|---|---|
| ref | in | 156.25 MHz CMOS reference |
| clk_i0..3, clk_q0..3, clk_ib0..3, clk_qb0..3 | out | 2.5 GHz lane clocks, each for 40 fF of sampler and a 25 fF wire branch |
| tank_p, tank_n, tank_ct | analog | ends and centre tap of the integrator's tank coil (centre tap to vdda inside, see Coils) |
| tail_top, tail_bot | analog | ends of the integrator's tail coil, between the pair's common source and the tail network |
| band0..band3 | in | oscillator band, 1 switches a bank capacitor in |
| tail0..tail2 | in | tail resistor code, 0 stops the core |
| icp0, icp1 | in | pump current code, 150 to 300 uA in 50 uA steps (01 is 200 uA) |
| hold | in | tri-states the pump, vtune held |
| preset | in | ties vtune to 0.85 V |
| arm | in | enables the pump's fast hold on an UP or DN pulse longer than its timer |
| late_clr | in | clears the late flag |
| late | out | set by an UP or DN pulse longer than the timer (0.94 to 1.98 ns over the corners), held until late_clr |
| pfd_rst | in | holds the detector in reset |
| div_rst | in | holds the dividers in their aligned reset state |
| gate_en | in | opens the lane clocks |
| bypass | in | lanes carry ref on I and Q and its complement on Ib and Qb |
| pd | in | power-down |
| amp_ok, amp_high | out | tank swing over about 0.15 V (start-up) and 0.45 V (stress) per side |
| fb, cclk | out | feedback clock (156.25 MHz) and counter clock (78.125 MHz) |
| vdda, vssa, vddd, vssd | supply | 1.8 V analog and digital supplies |

## Coils

The tank coil and the tail coil are not part of the IP and are never drawn inside it. The integrator supplies each as a pi model and connects it to the pins below. The benches put the project's own pi models in their place (blocks/tank_coil.spice and blocks/tail_coil.spice), and every figure in this README was made with them.

| coil | pins | model in the benches |
|---|---|---|
| tank_coil | tank_p and tank_n at its ends, tank_ct at its centre tap | 1.2 nH differential, halves coupled by 0.5, series loss set by q (10, and 12 for the oxide stress rows), 8 fF across, 30 fF of oxide a side to a 400 ohm substrate |
| tail_coil | tail_top at the pair's common source, tail_bot at the tail resistor DAC | 1.5 nH with 9.4 ohm in series, 10 fF of oxide at each end |

Inside the IP tank_ct is tied to vdda through 0.05 ohm, so the tank coil carries the core's current from vdda and the tail coil carries it on to the DAC. Both coils set the bands, Kvco and the tail filter's resonance. To check another coil, put its model in blocks/tank_coil.spice or blocks/tail_coil.spice with the same ports and parameters and run the benches again.
