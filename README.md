# fujclk

fujclk is a 5.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V (±5 %, -40 to 125 °C). It multiplies a 156.25 MHz reference by 32 and delivers four phases of 2.5 GHz (I, Q, Ib, Qb) to the data and edge samplers of four half-rate 5 Gb/s receive lanes. The oscillator is an NMOS cross-coupled LC core whose tail carries a low-Q coil resonant at twice the carrier in series with a 3-bit switched resistor that sets the core current and widens that filter. A sequencer starts the oscillator, trims its current, picks one of sixteen bands and closes the loop. This is v0.1: every analog block as first-cut transistors, and the loop bench, which settles with an oscillator fitted to the transistors, locking at all three corners; the whole transistor loop does not yet settle within 20 ps (see below). The logic, the behavioural model and the noise budget come with v0.2, the layout with v0.3 and the logic's flow with v0.4.

```
 ref ─► pfd ─► cp ─► loop_filter ─► vtune ─┐
        ▲                                   ▼
        │            tank_coil ══ vco_core + cap_bank ══ tail_coil ─ tail_dac
        │                           │  ╲ peak_det ─► amp_ok, amp_high
        │                        vco_buf (P, N)
        │                           ▼
        └── fb 156.25 MHz ◄─ div16 ◄─ qdiv ─► I Q Ib Qb 2.5 GHz ─► outgate ─► lane_buf ×16
                    cclk 78.125 MHz ┘                           ref (bypass) ┘
```

## Results

Every figure below comes from the schematic (hand-written subcircuits of kit devices, no layout extracted) and was made by `signoff sim signoff/fujclk.toml BENCH --corner CORNER` on 2026-12-20, one bench at one corner; the corners are ss_1v71_125C, tt_1v80_27C and ff_1v89_m40C. `make test` runs every bench at every corner again and prints the whole table in build/signoff/fujclk/spec/table.md. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off, and v0.1 ends SIGNOFF OPEN: the rows in signoff/pending are not met or not built.

| figure | ss | tt | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest band at 0.40 V, GHz | 4.358 | 4.584 | 4.823 | at most 4.85 | vco | schematic |
| highest band at 1.30 V, GHz | 5.159 | 5.386 | 5.634 | at least 5.03 | vco | schematic |
| band overlap, % of step | 500 | 602 | 738 | at least 33.4 | vco | schematic |
| largest gate-oxide voltage, coil Q 12, top tail code, V | 1.729 | 1.828 | 1.930 | at most 1.95 | vco | schematic |
| swing per side at tail codes 1 and 7, mV | 19, 340 | 123, 499 | 213, 663 | | vco | schematic |
| core current at the top tail code, mA | 3.88 | 5.11 | 6.47 | | vco | schematic |
| Kvco at 5.0 GHz, MHz/V | 291 | 275 | 234 | | vco | schematic |
| drift from -40 to 125 °C at held codes, MHz | -49.7 | -41.2 | -41.6 | | vco | schematic |
| band-choice budget spare, MHz | 19.4 | 34.7 | 17.1 | at least 0 (project row band_budget) | vco | schematic |
| loop start error, ps | 356.4 | 356.4 | 356.3 | at least 200 | loop | model oscillator and dividers, schematic detector, pump, filter, bias; see below |
| loop phase error, last ten reference cycles, ps | 14.45 | 8.36 | 5.71 | at most 20 | loop | model oscillator and dividers, schematic detector, pump, filter, bias; see below |
| loop settling to 20 ps, µs | 0.659 | 0.570 | 0.576 | | loop | model oscillator and dividers, schematic detector, pump, filter, bias; see below |
| CPU of the settling run / the ten transistor cycles, s | 167 / 755 | 179 / 798 | 218 / 841 | | loop | as the two runs above and below |
| largest error over the ten transistor cycles, ps | 234.6 | 65.1 | 45.2 | | loop | schematic, whole IP |
| oscillator cycles between feedback edges | 32 | 32 | 32 | | loop | schematic, whole IP |
| preset band, tail code, vtune (V) | 1, 7, 0.922 | 6, 5, 0.870 | 13, 2, 0.849 | | loop | schematic |
| narrowest lane pulse, ps | 184.8 | 188.4 | 188.7 | at least 180 | gate | schematic, real vco_buf and qdiv |
| output gate and lane buffers, mW | 11.2 | 13.2 | 14.7 | | gate | schematic |
| pump mismatch at the lock point, % | 1.53 | 0.43 | 1.53 | | pump_check | schematic |
| static phase offset of a small loop, ps | 2.6 | 1.0 | 0.7 | | pump_check | schematic |
| filter state moved by a reference loss, mV | 5.6 | 5.1 | 4.9 | at most 10 (project row refloss_hold) | pump_check | schematic |
| whole IP in lock, sixteen loaded lanes, mW | | 31.5 | | at most 50 | power | schematic |

The loop bench finds its own presets on the transistor oscillator at its corner (tail trim, band by bisection at 0.85 V, vtune), fits the oscillator's tuning curve and the dividers' latency, and settles the loop from a reference 350 ps late with that fitted behavioural oscillator and dividers around the detector, pump, filter and bias on transistors. The start error, phase error and settling time come from that run. It then runs ten reference cycles of the whole transistor deck from the same presets, aimed to start 60 ps from lock, which shows the divide count of 32 and the sign of the correction; its CPU time is the second figure. At ss the whole deck's first feedback edge comes about 175 ps later than the oscillator-and-divider preset run predicted, so its ten cycles start 235 ps from lock and close to 158 ps; at tt and ff they start 42 ps from lock and drift by 1 to 3 ps a cycle while vtune corrects. The whole transistor deck takes about 8.5 s of CPU a simulated nanosecond at typical with the Sparse 1.3 solver, so its own settling is the bench loop_whole (`make loop-whole`), which no row reads. It was run once here at tt_1v80_27C (with the KLU solver, before whole decks moved to Sparse 1.3; 5088 s of CPU for 0.92 µs): the whole transistor loop started 332 ps from lock, came within 35 ps after 0.27 µs, and then drifted to 54.6 ps at 0.91 µs, still rising slowly. It did not settle to 20 ps. So lock_typical and lock_corners are met by the loop bench as built, with its fitted oscillator, but are not yet shown on the whole transistor deck; the oscillator alone does not drift, and a steady current of about 1.7 µA on vtune in the whole deck is the likely reading (doc/notes/loop-whole-offset.md, and whole_loop_offset in signoff/pending).

![tuning curves](doc/tuning_curves.png)

![lock transient](doc/lock_transient.png)

Not yet built, and open in signoff/pending: the sequencer and its logic bench, the behavioural model with lock time, bandwidth and peaking, the noise budget and jitter, the detector and pump bench with the reference spur, the divider bench with mismatch, the layout and the flow. Known weaknesses are in doc/design_review.rst and doc/notes/: the divider has under 10 % margin over the top oscillator frequency at ss (doc/notes/div-stress-margin-slow.md), and the tail filter's loaded Q is under 0.5, because the tail resistor is much larger than the coil's reactance at twice the carrier, so it does little for the phase noise yet; the noise budget of v0.2 will measure it.

## What you need

The sign-off tool `signoff` must be on PATH. It is the project's sign-off: it runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending. You also need ngspice 45, the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), GNU make and Python 3.11. The Makefile installs the pinned Python packages of requirements.txt.

## Running it

Run the closed loop at the typical corner and write the lock transient plot to doc/lock_transient.png:

```
make loop
```

Run the tests, which are the Python tests followed by the whole sign-off (CI runs exactly this):

```
make test
```

`make vco` runs the oscillator bench at one corner and redraws doc/tuning_curves.png, `make power` the power bench, and `make loop-whole` settles the whole transistor deck, which takes about two hours of CPU at typical. Set `CORNER=ss_1v71_125C` or `CORNER=ff_1v89_m40C` to run another corner.

## Layout of the project

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a leaf block with the reason for each size beside the device, and the assemblies vco.spice and fujclk.spice |
| benches/ | the command benches (vco, loop, power) and the block check decks |
| fujclk/ | measurements and deck assembly in Python |
| model/ | the behavioural oscillator and dividers, and the stand-ins used while closing the first loop |
| tables/ | gm/ID and delay tables, generated by tools/sizing_tables.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, sequencer description, design notes and plots |
| tests/ | Python tests |

## Top-level ports

The top is blocks/fujclk.spice. Until the sequencer arrives in v0.2, the nets that it drives and reads are ports of the top, and a testbench drives them from sources through 1 kOhm. The register port, rst_n, lclk, lock and lol of the final top belong to the sequencer.

| port | direction | description |
|---|---|---|
| ref | in | 156.25 MHz CMOS reference |
| clk_i0..3, clk_q0..3, clk_ib0..3, clk_qb0..3 | out | 2.5 GHz lane clocks, each for 40 fF of sampler and a 25 fF wire branch |
| tank_p, tank_n, tank_ct | analog | tank coil (1.2 nH differential, centre tap to vdda inside) |
| tail_top, tail_bot | analog | tail coil between the pair's common source and the tail resistor |
| band0..band3 | in | oscillator band, 1 switches a bank capacitor in |
| tail0..tail2 | in | tail resistor code, 0 stops the core |
| icp0, icp1 | in | pump current code, 150 to 300 uA in 50 uA steps (01 is 200 uA) |
| hold | in | tri-states the pump, vtune held |
| preset | in | ties vtune to 0.85 V |
| lock | in | enables the pump's fast hold on a pulse over about 1.5 ns |
| pfd_rst | in | holds the detector in reset |
| div_rst | in | holds the dividers in their aligned reset state |
| gate_en | in | opens the lane clocks |
| bypass | in | lanes carry ref on I and Q and its complement on Ib and Qb |
| pd | in | power-down |
| amp_ok, amp_high | out | tank swing over about 0.15 V and 0.45 V per side |
| fb, cclk | out | feedback clock (156.25 MHz) and counter clock (78.125 MHz) |
| vdda, vssa, vddd, vssd | supply | 1.8 V analog and digital supplies |
