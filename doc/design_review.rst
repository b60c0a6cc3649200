Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each row is a
failing case that they worked through, its severity, what was changed, and the test or run that
shows the change. Rows DR-1 to DR-10 come from the first review. Rows SR-1 to SR-5 come from a second
reading of the plan and the specification, in which nothing was simulated; each was then checked
against the design as built.

Severity: *critical* means the loop can fail to lock or the outputs can be wrong, *major* means a
limit of the specification is missed, *minor* means a budget or a schedule is at risk.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - At ff_1v89_m40C R·C falls to 0.73 while Icp·R tracking holds the crossover, and with the low
       loop gain of 0.63 peaking reaches 2.2 to 2.3 dB.
     - major
     - The filter was rescaled for the measured Kvco of 276 MHz/V at typical: R 8.27 kOhm, C1
       52.2 pF, C2 0.6 pF of MIM and 1.5 pF with the varactors, pump and wire counted. By hand this
       gives a crossover of 2.19 MHz, 71° of phase margin, 3.0 MHz bandwidth and 1.0 dB of peaking
       at typical. Kvco at lock reads 234 to 291 MHz/V over the corners (VCO and loop benches), a
       2-bit pump code is in reserve, and Icp·R tracks from a reference resistor of the filter's kind
       (1.57 to 1.67 V over the corners in the pump check deck).
     - Rows bandwidth and peaking at every corner from bench model, with the loop's values fitted to
       the schematic blocks at each corner; its log prints the nine combinations of loop gain 0.72,
       1 and 1.32 and R·C 0.73, 1 and 1.33 around each fitted loop. The pump check deck prints
       icp_r_product at each corner.
   * - DR-2
     - A band up to 48 MHz off at the 0.85 V preset cannot be pulled to 5.0 GHz when Kvco is 30 % low,
       so vtune rails and no failure is flagged.
     - critical
     - The nearest band is chosen, the last decision is counted over at least 400 lclk cycles, and
       0.45 V × Kvco_min ≥ 1.3 × (largest step / 2 + count resolution) is held at every corner. A
       timeout recounts with the loop closed and steps one band; a second failure is a calibration
       failure.
     - The VCO bench prints kvco and step figures at each corner; row lock_time (bench model, every
       corner); logic bench cases normal_start, band_cannot_lock and failure_after_close (model,
       typical).
   * - DR-3
     - The kit flip-flops' reset path is about 395 ps at slow, and with 5 % pump mismatch the static
       offset is 20 to 25 ps, over lock_corners' 20 ps.
     - major
     - Static offset at most 10 ps at slow: pump mismatch at most 2 % at the lock point and a reset
       overlap of at most 450 ps at slow, delay added only where the fast corner needs it.
     - The pump check deck prints mismatch (0.43 % at tt, 1.53 % at ss and ff), reset pulse (224 ps
       at ff to 395 ps at ss) and the static offset of a small loop (0.7 to 2.6 ps) at each corner;
       row lock_corners, from the loop bench at every corner. The whole transistor loop of v0.1
       drifted to 54.6 ps because of fb's slow edge (V1-1); the whole-deck settling of v0.2 is
       recorded in the README.
   * - DR-4
     - qdiv's stage B has half a VCO period to capture stage A. At slow and hot it can miss, and Q then
       leads I with every spacing still a quarter period, which an edge-sorting measurement reads as
       no error.
     - critical
     - Clock-to-Q of A, setup of B and skew take at most 0.7 of the half period at 1.1 times the
       highest oscillator frequency. Spacings are measured by labelled phase modulo the period, so a
       wrong order shows as an error of a quarter period or more.
     - ``tests/test_measure.py::test_spacing_fails_when_q_leads_i``; the divider check deck prints
       the timing margin: 0.95 of the half period at 5.0 GHz at ss_1v71_125C, but at 1.1 times that
       corner's top frequency (5.66 GHz) stage B missed in v0.1. The project row div_margin now holds
       1.1 times the top frequency at every corner (V1-6). Row iq_corners (bench qdiv, every corner:
       0.96, 0.84 and 0.60 ps at ss, tt and ff) and row iq_mismatch (20 samples at typical: 1.16 to
       5.45 ps, 8 over 3 ps, pending ``fujclk:spec:iq_mismatch`` after three recorded attempts); both
       from the CI run at commit 311142e, schematic.
   * - DR-5
     - An off bank switch sees vdda plus the swing on its drain with its gate at 0 V, and the core
       drains peak at 2.34 V against a grounded body.
     - major
     - The rule is on gate oxide (\|Vgs\|, \|Vgd\|, \|Vgb\| ≤ 1.95 V), junctions are junctions. The
       bank switches are biased from a 1.2 V rail made in the bias block, the pair sits in an
       isolated p-well with its body on the common source, and the varactors are AC-coupled.
     - Row oxide_stress (VCO bench at coil Q 12 and the top tail code, every corner): 1.73 V at ss,
       1.83 V at tt, 1.93 V at ff, on the vco_buf power-down clamps
       (doc/notes/buf-output-overshoot.md).
   * - DR-6
     - The top tail code gives about 2.7 mA at slow, at most 0.32 V per side, below the 0.30 V floor
       with a tank Q of 8; amp_high is never reached at typical.
     - critical
     - The top code gives about 5 mA at typical and at least 3.8 mA at slow. amp_ok is a start-up flag
       at about 0.15 V. The ramp stops on amp_high and steps back one; the top code without amp_high
       is a legal end.
     - VCO bench, amplitude at every tail code and core current at the top code, every corner: the
       top code gives 340 mV and 3.88 mA at ss, 499 mV and 5.11 mA at tt, 663 mV and 6.47 mA at ff;
       amp_ok is first reached at code 3, 2 and 1.
   * - DR-7
     - The plan loaded each of the sixteen outputs with 100 fF of wire, a load that alone needs
       18.1 mW.
     - major
     - Each phase drives 40 fF per lane plus 100 fF of wire, so each lane output drives 40 fF and a
       25 fF branch, 260 fF a phase. Outgate and lane buffers are budgeted at 14 mW, 29 mW in all.
     - Row power (power bench at typical with sixteen kit-inverter samplers and RC wire branches).
   * - DR-8
     - When the reference stops, the detector holds DN and vtune leaves the window in about 2 ns, long
       before a cclk watchdog can act; a cclk sample of lclk never changes in lock.
     - major
     - While locked, an UP or DN pulse over about 1.5 ns tri-states the pump in the pump itself. A
       watchdog confirms the loss from a ref/8 toggle sampled on cclk and clears lock in the cclk
       domain. The detector is held in reset during div_rst and the pump released one period later.
     - The pump check deck prints fasthold_step_mv; logic bench case loss in lock (model, typical);
       stretch row relock (bench model, every corner).
   * - DR-9
     - In power-down the core stops and a synchronous div_rst never acts, the AC-coupled buffers rest
       at their trip point, and the tank decays before the gates close, so the lanes stop at random
       levels.
     - major
     - gate_en clears, four lclk cycles pass, then the tail code goes to 0. The gates also clear
       asynchronously, the buffer inputs are pulled to ground and the dividers reset asynchronously.
     - Gate bench with the power-down and wake-up sequence; row min_pulse.
   * - DR-10
     - The loop bench at 30 minutes a corner was alone the whole of CI's aim.
     - minor
     - The transistor loop's CPU time is measured and printed with every run (loop.cpu_s). Where it
       passes 20 minutes a corner, its settling moves to a run with behavioural oscillator and
       dividers and ten reference cycles on transistors alone.
     - loop.cpu_s and loop.settle_cpu_s in every CI run. The whole transistor deck takes about 6 s
       of CPU a simulated nanosecond with KLU, which since the fast corner powers up from pd finds
       the operating point at every corner, so the loop bench settles with the fitted oscillator
       (153 s at typical) and runs ten cycles on transistors (461 s); the whole loop bench takes
       717, 784 and 873 s at ss, tt and ff (CI run at commit 311142e, 153.0 minutes of CPU in
       33.6 minutes for the whole of CI). loop_whole keeps the whole transistor settling as a bench
       that no row reads; its runs are recorded in the README.
   * - SR-1
     - The band is chosen once at the start-up temperature. Warming from -40 °C to 125 °C at held codes
       moves the frequency, and the band-choice budget held no term for that drift.
     - critical
     - The drift at held band and tail codes from -40 to 125 °C is measured (-39.8 MHz at
       ss_1v71_125C, -30.8 MHz at typical, -25.3 MHz at ff_1v89_m40C) and counted in the band-choice
       budget, whose lowest Kvco near 5.0 GHz is 210, 250 and 230 MHz/V at those corners, over twice
       the 96 MHz/V the case assumed. The budget keeps 8.9, 39.9 and 37.3 MHz spare (VCO bench,
       schematic, CI run at commit 311142e).
     - Project row band_budget (vco.budget_spare_mhz at least 0, every corner).
   * - SR-2
     - When the watchdog clears lock on a reference loss, the pump's fast hold ends with lock while DN
       is still high, and vtune falls out of the window in about 50 ns.
     - major
     - The watchdog sets a latched pump hold before it clears lock, released only after the reference
       returns and div_rst has realigned the divider. The pump's hold input acts regardless of lock.
     - Project row refloss_hold (pump check deck: the filter's state moves 4.9 to 5.6 mV over the
       three corners with the fast hold and then the hold); logic bench case loss in lock (model,
       typical): the latched hold rises before lock falls.
   * - SR-3
     - The tail trim raises the amplitude after the band is chosen and moves the frequency, which the
       band-choice budget did not count.
     - major
     - The trim runs before the final 400-cycle band decision, and amp_high is checked again after it.
       The frequency move over the tail codes is measured.
     - VCO bench figures trim_shift_mhz (start-up to trimmed code: +3.2, +3.2 and +3.3 MHz at ss, tt
       and ff, CI run at commit 311142e) and step_back_shift_mhz, which the project row band_budget counts; the loop bench
       presets the tail code before the band; logic bench case normal start (model, typical).
   * - SR-4
     - A 1 µs reference loss during the first band comparison leaves the count window open, the search
       ends about six bands low, and calibration fails with a good reference and oscillator.
     - major
     - A reference loss before the first lock discards the count and restarts the calibration when the
       reference returns.
     - Logic bench case loss before the first lock (model, typical).
   * - SR-5
     - With no tail code giving amp_ok there is no 2.5 GHz clock, so a synchroniser or a glitch-free mux
       that waits for it leaves the lanes silent when the user selects reference bypass.
     - major
     - Bypass needs only the reference. The output gate clears its PLL side asynchronously whenever
       amp_ok is low and enables the bypass side from ref alone.
     - Gate bench deck ``stopped``: with the oscillator stopped and run low, the lanes carry ref in
       bypass and fall low when it ends; the bench fails, and row min_pulse has no value, if they
       do not.

Review of v0.1
--------------

The first loop on transistors was reviewed as a design is at review, and the plan for the later
versions was read for faults between its parts. Rows V1-1 to V1-13 give each finding, the fix made
in v0.2 and the run that covers it. Every figure is from the schematic unless it says model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1-1
     - fb left div16 with a 429 ps edge, so the detector's flip-flop clocked on fb about 55 ps after
       the pins crossed and the whole transistor loop settled 55 to 75 ps from the pins' lock.
     - critical
     - div16 drives fb and cclk through their own tapers from their stage's Z node, so fb no longer
       shares a node with the cclk stage (that had also made fb's period alternate by 5 ps). fb's
       edge at the detector is 74.5, 60.5 and 50.3 ps at ss, tt and ff (qdiv bench), and 80.2, 65.0
       and 53.2 ps in the whole deck (loop bench), both from the CI run at commit 311142e. The fitted oscillator takes the measured
       edge. With the old 428 ps edge the fitted settling run reproduced the drift (46.3 ps after
       0.92 µs at tt); with 65 ps it settles to 6.9 ps.
     - Project row fb_edge (loop.fb_edge_ps at most 100 ps, every corner); qdiv.fb_period_step_ps;
       the whole-deck settling at tt (``make loop-whole``, run at commit de388e7): from 350 ps to
       within 20 ps in 0.467 µs, at most 5.5 ps over the last ten cycles, and the model from the
       same start within 4.4 % of the start error (README).
   * - V1-2
     - The ten transistor cycles gated nothing, and at ss they started 235 ps from lock because the
       latency run predicted the first feedback edge 175 ps early.
     - major
     - The whole deck places its own start: it runs open until its first fb edge after the divider
       release, then sets the reference 15 ps after the next fb edge in the same run. An open-loop
       tune run of the whole deck starts C1 at the voltage for 5.0 GHz and C2 below it by the
       tank's start-up kick. The cycles start 15.0 ps from lock at every corner and the largest
       error over them is the start (CI run at commit 311142e).
     - Project rows fb_count_min, fb_count_max, correction_sign, check_start and check_error (loop
       bench, every corner).
   * - V1-3
     - vco_core used nfet_01v8_lvt MOS varactors where the specification names nfet_01v8.
     - major
     - Five nfet_01v8 pieces a side, AC-coupled, on a 24-unit vdda ladder (taps 14 and 15 with a
       grounded body, 17, 20 and 22 in the vtune well), so the oxide stays under 1.95 V at ff and
       no Kvco dip opens at -40 °C. Kvco at 5.0 GHz is 277, 284 and 231 MHz/V at tt, ss and ff,
       with a band-choice spare of 39.5, 9.0 and 36.3 MHz and a tuning pin of 663 to 697 fF.
     - Rows band_low, band_high, band_overlap, oxide_stress and band_budget, every corner (VCO
       bench).
   * - V1-4
     - The tail coil sat in series with 167 to 630 Ω of tail resistor, so its loaded Q at twice the
       carrier was under 0.5 and it had no measured effect.
     - major
     - The coil (1.5 nH, 9.4 Ω) now returns to a 5.1 pF bypass through a 30 Ω leg that sets the
       filter's Q near 2.4, and the switched legs below the bypass set the current (1.51 to 5.26 mA
       at tt). The common source carries about 100 mV at 2 f0, so the filter resonates. The noise
       estimate still favours the coil shorted at the same code: the least gain over the bottom,
       middle and top of the range is -1.26 dB at tt_1v80_27C (noise bench, CI run at commit 311142e), and -1.14 dB
       at ss_1v71_125C and -1.60 dB at ff_1v89_m40C, each run once outside CI with the same bench.
       Shorting the coil puts the bypass on the common source and the pair then swings 15 to 24 %
       more. Four attempts are recorded in doc/notes/osc-tail-filter.md. Open.
     - Project row tail_filter (noise.tail_gain_db at least 1 dB at typical), pending
       ``fujclk:spec:tail_filter``.
   * - V1-5
     - The IP carried no decoupling, and the bench supply rang near 3.2 GHz with a Q near 50.
     - major
     - Leaf block decap (300 pF of MIM on each rail; MOS capacitors there cost the operating point
       at ff) in the top, and a damped package model (board ESR, lead, a 1 Ω and 4 nF damper, bond
       wire) in every bench. The supply's Q at the die is 1.61 to 1.65 at every corner, and vdda
       ripple at the pump in lock is 0.66, 0.80 and 0.95 mV peak to peak at ss, tt and ff over the
       ten transistor cycles (loop bench, CI run at commit 311142e).
     - Project rows vdda_ripple (at most 10 mV), package_q_vdda and package_q_vddd (at most 3),
       every corner.
   * - V1-6
     - At ss stage B of qdiv missed at 5.66 GHz, 1.1 times that corner's top frequency.
     - major
     - vco_buf's series resistor went from 850 to 620 Ω for a full clock swing at 5.7 GHz, and the
       Y precharge PMOS of qdiv from 2 to 3 µm. Both dividers divide at 1.1 times the top frequency
       at ss and 1.2 times at tt and ff, at the trimmed swing and at the amp_ok swing, and still do
       with qdiv's output taper and cross pair widened for the spacing in v0.2 (qdiv bench, CI run at
       commit 311142e).
     - Project row div_margin (qdiv.margin_ratio at least 1.1, every corner).
   * - V1-7
     - The oxide margin at ff was 20 mV.
     - minor
     - The new varactor taps keep the core under the limit, and vco_buf's split resistor (730 to
       960 Ω) holds its clamp at 1.934 V at ff, Q 12 and the top code in the divider's own deck.
       The VCO bench read 1.947 V at ff on the intermediate buffer. At the crossings the worst is
       1.924 V at ff_1v89_m40C_rchigh (vco bench, schematic, commit dddd5c5), so the fast sign-off
       corner stays the worst case, and the finding stays minor.
     - Row oxide_stress at every corner; doc/crossings.md, section on the oxide margin.
   * - V1-8
     - Benches were decks written as Python strings.
     - minor
     - Every bench is a plain deck in benches/ with its parameters at the top and one .control
       block, run through the shared runner fujclk/bench.py. The scripts write the corner's include
       lines and the run's parameters into a copy of the deck; the noise bench also adds .save lines
       and hold sources whose values come from an earlier run, and the vco bench .save lines for its
       probes.
     - Reading the benches and fujclk/bench.py; ``tests/test_pll.py::test_decks_hold_every_parameter_the_scripts_set``
       and the runner's own tests (tests/test_bench.py).
   * - V1-9
     - Sampling up or dn on lclk could not tell a locked pulse from an unlocked one.
     - critical
     - The pump brings out `late`, set by a pulse longer than its timer and held until the logic's
       late_clr. The timer's threshold is 0.94, 1.35 and 1.98 ns at ff, tt and ss, above the
       reset pulse. Lock needs a 256-cycle window whose count is within 1 and which saw no late.
     - Project rows late_threshold and late_flag (pump check deck); every lock in the logic bench
       (model, lock 19.29 µs at tt).
   * - V1-10
     - The band search ran at the weakest tail code that started the core.
     - critical
     - The ramp to amp_ok is followed at once by the trim, and the search runs at the trimmed code.
       A window in which amp_ok fell is void and recounted one code higher.
     - Logic bench cases normal start and calibration failure (model).
   * - V1-11
     - A recount after amp_high did not fit the lock time, and the model did not fit the flags.
     - major
     - amp_high after the final decision steps the tail back one code with no recount. The model
       fits amp_ok and amp_high against band and tail code (thresholds 0.298 and 0.477 V a side at
       tt).
     - Logic bench case amp_high after the decision (tail 6 to 5, same band, no recount); bench
       model.
   * - V1-12
     - A second reference loss during relock was not held, because the fast hold was armed by lock.
     - major
     - The logic's `arm` output enables the fast hold from the first lock through every later loss
       and relock, cleared only by reset, power-down or a new calibration. With arm alone the
       filter's state moves 5.0 to 5.7 mV after a stopped reference.
     - Project row refloss_arm (pump check deck); logic bench case loss_after_relock_close, a
       second loss 36 ns after the relock's close (model: 7.6 mV, lock again 3.51 µs after the
       return; logic bench at tt_1v80_27C, commit b3ecb8f).
   * - V1-13
     - A model agreement against the fitted settling run compares the model with itself.
     - major
     - The loop bench runs the model from the ten transistor cycles' own state (codes, start error
       matched within 1 ps at the pins), with the tuning curve measured on the transistor
       oscillator at the lock band and the divider latency and fb edge of the whole deck, and
       compares the errors cycle by cycle: 14.0, 6.7 and 8.6 % of the start error at ss, tt and ff
       (CI run at commit 311142e).
     - Row model_agreement (loop bench, every corner).

Drawn blocks and crossings
--------------------------

Rows L-1 to L-5 come from drawing qdiv and outgate in v0.3 and from their extracted netlists, and
rows X-1 to X-3 from running each block's shortest bench at the crossings of the specification's
ranges. Figures say whether they are from the schematic or the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L-1
     - The drawn qdiv carries 7 to 11 fF of wire on each Z node, 9 to 11 fF on the u nodes and 10
       to 12 fF on each clock, which the schematic never had. Behind vco_buf it skips clock cycles
       at 5.0 GHz already at tt_1v80_27C, and alone it reads 2.42 to 34.0 ps of spacing error over
       15 mismatch samples with 5 that do not divide.
     - critical
     - None yet. Seven layouts of the row module were tried, and a study of stronger clock buffers
       and larger stages found none that divides at ss_1v71_125C within the oxide limit at ff
       (doc/notes/div-layout-wire-load.md). The IP's benches keep the schematic divider until a
       denser layout holds the rows.
     - Row spacing of signoff/qdiv.toml (pending qdiv:spec:spacing); pending row layout.
   * - L-2
     - The drawn outgate carries 5 to 8 fF on every flop node, so its synchronisers miss their
       clock windows and a switch of the gate comes late (narrowest pulse 133.8, 86.5 and 168.3 ps
       before the bench stops at tt, ss and ff).
     - major
     - The enable chain sized for the wire met the pulse row (195.1, 181.7 and 189.3 ps) but loaded
       the four phases unequally and moved the IP's iq_corners to 5.2 to 6.1 ps, so it was not kept
       (doc/notes/out-layout-enable-timing.md). Each phase must see identical clock inputs first.
     - Row pulse of signoff/outgate.toml (pending outgate:spec:pulse); the qdiv bench's
       iq_corners.
   * - L-3
     - Unequal wire on the four phases turns into I/Q spacing error.
     - major
     - qdiv's four rails are four rows in ring order with the same devices at the same places, so
       every Z node crosses one row, and the reset inverter sits by the reset devices (at the row's
       end its output ran along the u node of I and the spacing read 29.7 ps). outgate's phase
       paths are identical rows. The spacing bench loads qdiv with the drawn gate, whose input
       wire (36 to 42 fF a phase) moved qdiv's nominal spacing between 4.5 and 8 ps as it changed.
     - Bench spacing of signoff/qdiv.toml (extracted qdiv and outgate).
   * - L-4
     - A clock phase swapped in the divider's layout would still simulate as the schematic.
     - major
     - The layout is checked by Magic and netgen in signoff/qdiv.toml, and the planted slip that
       draws the Q rail's Y stack clock device on ckp fails LVS.
     - Fault divider_phase of signoff/qdiv.toml (tests/faults/divider_phase.patch).
   * - L-5
     - Behind vco_buf the extracted qdiv does not divide by 2 at ss_1v71_125C at 5.0 GHz, so the
       IP cannot lock there with it.
     - critical
     - None yet (doc/notes/div-drawn-behind-buffer-slow.md).
     - No bench yet; pending row layout.
   * - X-1
     - At ss_1v71_m40C the band-choice budget reads -27.2 MHz, because Kvco falls to 134 MHz/V at
       the top of the tuning window.
     - major
     - Varactor piece 5 moved to tap 23 at 55 um, piece 3 widened to 17 um and the fixed tank
       capacitor cut to 0.210 pF (third attempt, commit f296a38). The crossing reads +6.3 MHz, and
       piece 5's oxide at ff_1v89_m40C is 1.91 V. At the sign-off corners the vco bench gives
       band_budget 35.4, 43.0 and 39.1 MHz and Kvco at lock 275.6, 263.5 and 225.4 MHz/V at ss, tt
       and ff, against 283, 277 and 233 MHz/V in the CI run at commit 311142e
       (doc/notes/crossing-vco-band-budget-cold.md).
     - Bench vco at ss_1v71_m40C (crossings/fujclk.toml) and at the three sign-off corners.
   * - X-2
     - At ss_1v71_m40C vco_buf passes no full clock above about 5.0 GHz at 0.3 V a side and none
       at the amp_ok swing, below that crossing's top frequency of 5.162 GHz.
     - critical
     - None yet; each gain stage has a gain near one there (doc/notes/crossing-vco_buf-slow-cold-gain.md).
     - doc/crossings.md; pending row crossing_clock_buffer_cold.
   * - X-3
     - At ss_1v71_125C_rclow the top band reaches 5.579 GHz and qdiv divides at 1.05 but not at
       1.075 times it.
     - major
     - None yet (doc/notes/crossing-qdiv-margin-fast-passives.md). The divider benches take their
       stress frequency from the supply, not from the top band at the corner.
     - doc/crossings.md; pending row crossing_divider_margin_rclow.

Review of v0.2
--------------

Rows V2-1 to V2-18 come from the review of v0.2. Rows V2-2, V2-7 and V2-12 cover the noise
budget, with figures from the noise bench, and rows V2-3 and V2-10 the varactors' gate bias, with
figures from the varbias deck (studies/varbias.toml). Every noise figure is an estimate, not a noise
simulation of the running oscillator. Rows V2-5 and V2-8 cover the clock buffer, and rows V2-4 and V2-9 the I/Q spacing. Rows V2-13 to V2-17 cover the logic and the model's late flag,
with figures from the logic bench at tt_1v80_27C on the model with the typical fit at commit b3ecb8f.
Every figure is from the schematic at tt_1v80_27C unless the row names another corner or source.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V2-1
     - qdiv was drawn by a row module that read the schematic, placed the devices in rows and
       wired every net over met2 channels and met3 risers found by search. Its channels put 6.9 to
       11.2 fF of wire on each Z node, 9.4 to 10.9 fF on each u node and 10.4 to 12.0 fF on each
       clock, and 5 of the 20 spacing samples did not divide at 5.0 GHz.
     - critical
     - layout/qdiv.py places every device and wire itself: four translated slices in ring order,
       the buffer row below, stacks sharing diffusion at poly spacing, ckp and ckn on met2 trunks
       with a vssd line between them, a dummy slice at each end. It is DRC clean and LVS matched,
       and every one of the 20 samples divides. Magic's extraction reads 3.20 to 3.43 fF on Z,
       1.62 to 1.66 on Y, 1.86 to 1.95 on t, 5.54 to 5.76 on u, 5.40 and 6.05 fF on ckp and ckn
       (commit 4843e79), so the drawn wire budget is not met for Z, u and the clocks
       (doc/notes/div-hand-layout-wire.md). The spacing bench reads 2.19 to 10.20 ps over the 20
       samples at tt_1v80_27C (signoff run, commit 4843e79), and scratch runs show that the drawn
       output gate sets most of it.
       The output gate is still drawn by the row module. A hand-placed gate was drawn and not kept: its
       track tables were packed by a script, and the pulse bench on it read 71.5, 20.8 and
       18.4 ps with a switch not taken at every corner (doc/notes/out-hand-layout-not-kept.md).
     - Row qdiv:spec:spacing (pending) with the wire table in the spacing bench's log,
       tests/test_spacing.py and tests/test_netlist.py; LVS with the planted fault divider_phase;
       row outgate:spec:pulse (pending).
   * - V2-2
     - The noise budget kept only the vectors named ``onoise_…``, but ngspice 45 names a MOSFET's
       contribution ``onoise.m.<instance>``, so every MOSFET dropped out. The test fixture had been
       written by hand with underscores, and the middle of the range read -121.15 dBc/Hz at 1 MHz
       from resistors alone.
     - major
     - The reader takes both name forms and fails unless the devices' squares add up to
       onoise_spectrum squared within 1 % at every frequency of every bias point. The fixture is a
       real ngspice 45 plot of a kit nfet and a kit resistor, written by its deck in tests/cases.
       On the same blocks the tank path now reads -117.60 dBc/Hz, with the pair as its largest
       source (noise bench, tt_1v80_27C, schematic, commit e133a5b; doc/notes/noise-device-names.md).
     - tests/test_noise.py (the real plot, the same plot without its MOSFET, both name forms); every
       run of the noise bench.
   * - V2-3
     - The varactor gates sat on a 24 × 5 kOhm ladder from vdda through 5.5 to 22.8 kOhm, and no
       budget counted that network. The varbias deck reads it at -113.6 dBc/Hz at 1 MHz (ladder
       -114.2, gate resistors -122.8), with 253 MHz/V for all ten gates together and 195.6 MHz/V of
       supply pushing through them.
     - major
     - The ladder is 24 × 87 Ohm (0.86 mA, on in power-down too) and the gate
       resistors are 2.1 to 6.4 kOhm, 80 to 120 kOhm·MHz/V over each gate's gain. The network
       reads -123.9 dBc/Hz at commit b980159 and -124.4 dBc/Hz with the varactors of commit
       f296a38. The supply pushing through the gates is unchanged at 194 MHz/V and is nearly all of
       the oscillator's -199 MHz/V, because the top tap must sit within 0.08 V of vdda, which leaves
       no headroom for a regulated tap supply at 1.71 V. The core draws about 10.4 mW at typical
       against the plan's 7 mW (1.55 mW of ladder, and the tail trims one code higher under the
       resistors' load).
       The network was not kept, because in the CI run at commit 5e0fe6d it moved model_agreement
       at ss_1v71_125C to 26.5 % (14.7 % with the earlier core on the same commit), so the core is
       back on the 24 × 5 kOhm ladder (doc/notes/osc-varactor-bias-not-kept.md).
     - Bench varbias of studies/varbias.toml at tt_1v80_27C; the vco bench's rows at tt_1v80_27C,
       ss_1v71_125C and ff_1v89_m40C; the model bench at tt_1v80_27C and ff_1v89_m40C
       (doc/notes/osc-varactor-bias-noise.md, doc/notes/osc-ladder-foot-switch.md).
   * - V2-4
     - Each I/Q spacing carried about 1.96 ps rms at tt_1v80_27C, 1.29 ps from the two independent
       vco_buf chains and 1.48 ps from qdiv, mostly its u stage NMOS, t stage PMOS and clocked Z
       stacks. Sizing every group by four still left a 20-sample median near 3 ps. The mismatch
       note had used the plain law for the regular NMOS and under-weighted three of the four
       largest groups.
     - major
     - qdiv's t, u and cross pair NMOS are low-Vt, and the t PMOS, u stage and output NMOS are
       wider (commit ebcb003). The t PMOS stays regular, because the low-Vt PMOS needs 0.35 µm
       of length and gave the same spread at twice the charge on Z
       (doc/notes/div-low-vt-taper-pmos.md). qdiv alone from ideal clocks went from 0.81 to 5.33
       ps to 0.27 to 3.99 ps over 20 samples, but the qdiv bench reads 0.47 to 7.30 ps (4 of 20
       over 3 ps, commit 622499d), because vco_buf keeps its two chains and their clock skew
       spreads by 1.34 ps rms. The drawn wire budget stops the divider at ss_1v71_125C behind
       that buffer (0.65 to 8.01 ps at tt with it, commit 6ad5269), so the IP's benches do not
       carry it yet (project row qdiv_wire_in_ip, doc/notes/div-wire-budget-slow-corner.md).
       The row stays open after four attempts (doc/notes/div-spacing-mismatch.md).
     - Row iq_mismatch (pending fujclk:spec:iq_mismatch) and the stretch row lane_iq, qdiv
       bench at tt_1v80_27C; rows iq_corners and div_margin at every corner.
   * - V2-5
     - At ss_1v71_m40C vco_buf passes no full clock above about 5.0 GHz at 0.3 V a side and none
       at the amp_ok swing, below that crossing's top frequency of 5.162 GHz, and every inverter's
       PMOS sits in series with a power-down header.
     - critical
     - None kept after three attempts. vco_buf is one subcircuit with ports for both tank nodes
       and both clocks, but its two chains are unchanged. Cross-coupled inverter chains latched
       when slow and cold, inverter stages of pfet_01v8_lvt reached a gain of only 1.5 to 1.8 at
       5.68 GHz on the slow corner, and a front end of two current-mode pairs (gain 2.49 and 3.98
       at that crossing) divided at 5.0 GHz but not at 1.1 times the top frequency there, and left
       the divider margin at ss_1v71_125C at its limit (doc/notes/buf-cross-pair-latch.md,
       doc/notes/buf-lvt-pmos-hot.md, doc/notes/buf-current-mode-front.md).
     - Row div_margin_cold of signoff/cold.toml (pending, margin_ratio 0); pending row
       crossing_clock_buffer_cold.
   * - V2-6
     - The whole IP runs above the oscillator alone at the same filter voltage, which the model's
       fit did not hold. Started at the whole deck's C1 voltage at lock, the model differed from
       the ten transistor cycles by 87.4 % of the start error at tt_1v80_27C, and its lock voltage
       read 0.8084 V against the whole deck's 0.8025 V (loop bench at commit dc48f52).
     - minor
     - The tune run reads the whole IP's offset at C1's mean over its window, and the model's
       tuning curve is moved by it. At tt_1v80_27C the offset is 1.66 MHz, the model's lock
       0.8024 V against 0.8025 V, model_error_held_pct 8.2 % and model_error_pct 6.8 % (loop
       bench on this branch, model against schematic). At ss_1v71_125C and ff_1v89_m40C the
       offset is 1.01 and 0.69 MHz and model_error_held_pct 12.3 and 5.9 %, with the model's lock
       within 0.2 mV of the whole deck's (same bench, run once each). An offset read at vtune's
       mean left 24.4 % at typical (doc/notes/loop-model-offset.md). The model bench's fit and
       model/params/ are still of the oscillator alone, so the model at the pins (v0.4) must take
       the offset too.
     - Row model_agreement (loop bench, every corner), with model_error_held_pct,
       model_vtune_lock_v and offset_mhz printed beside it; tests of the tune run's offset and of
       the model's tuning curve in tests/test_pll.py.
   * - V2-7
     - The tail filter's four attempts were compared on a budget without transistor or gate bias
       noise, and their cause rested on it.
     - minor
     - No change to the circuit. On the corrected budget, with the quieter varactor bias, the least
       gain reads -1.41 dB at tt_1v80_27C (noise bench, schematic, commit e859811), -1.42 dB at
       ss_1v71_125C and -1.94 dB at ff_1v89_m40C, each run once outside CI at commit 6e6c731. At the same code the
       shorted coil swings 15 to 21 % more, and the pair, the coils and the varactor bias all gain
       from it. A comparison at the same oxide stress was not run (doc/notes/osc-tail-filter.md,
       doc/notes/noise-tail-filter-gain.md). Open.
     - Project row tail_filter, pending ``fujclk:spec:tail_filter``.
   * - V2-8
     - With pd high both chains' inputs are grounded, so cross pairs between them fight the main
       path or leave one clock high, and qdiv's reset needs both clocks low.
     - critical
     - The buffer kept has no cross pair, and each chain rests low through its gated output stage
       and pull-down. Every cross-coupled version tried put a switch in series with each pair
       alone (a tail switch, or a header and a footer), which opened it in power-down.
     - Gate bench at tt_1v80_27C, which prints the power-down state: over the last 0.3 ns of its
       1.4 ns power-down ckp and ckn read 21 and 39 mV, qdiv holds i and q at 0 V and ib and qb at
       1.80 and 1.78 V (its reset state), and vddd draws 89 µA while the coupling nodes still
       discharge (pd_* figures). With the low-Vt divider and its wire budget (commit 68f3407)
       the same bench reads 22 and 47 mV, ib and qb at 1.80 and 1.71 V and 163 µA.
   * - V2-9
     - With each part at its allowance the plan's I/Q budget gave 0.92 ps a spacing, with the duty
       error counted on top, so the worst of 20 samples and four spacings had a median of 3.1 ps
       and most seed sets failed 3 ps. It took the wire's imbalance as a sigma, and it budgeted
       vco_buf by the ckp to ckn crossing skew, which cross-coupled chains cancel by design.
     - major
     - The budget is at most 1 ps of fixed error (nominal error, the clock's duty, the wire's
       imbalance) and at most 0.6 ps rms a spacing, of which vco_buf's spread of t(ckn rise) −
       t(ckp rise) − T/2 takes 0.4 ps and qdiv 0.45 ps. A deck steps the threshold of every
       device in turn, and a script scales each change by the kit's own sigma, geometry factor
       included, and sums it by device group. On the blocks of v0.2 it reads 2.05 to 2.09 ps a
       spacing (vco_buf's skew 1.34 ps, qdiv 1.62 ps) at tt_1v80_27C, against 1.89 to 2.15 ps
       over the qdiv bench's 20 samples (doc/iq_budget.md). The redesign of vco_buf and qdiv
       (V2-4) is measured against it.
     - Bench iq_budget of signoff/fujclk.toml (no row reads it) with tools/iq_budget.py and
       tests/test_iq_budget.py, run by make iq-budget; the table in doc/iq_budget.md; row
       iq_mismatch (pending fujclk:spec:iq_mismatch).
   * - V2-10
     - A 300 kHz filter on the old ladder needs about 148 pF, settles with a 1.9 µs time constant
       and leaves the taps 190 to 445 mV low when the band search starts. With the gate resistors
       after it the filtered network still adds 2.0 dB to the oscillator.
     - major
     - No filter: the ladder's impedance was lowered instead, and the network is budgeted as one at
       -123.5 dBc/Hz or below (V2-3). After vdda rises in 100 ns every tap is within 2 mV of its
       settled value 73 ns later and within 0.004 mV at the end of the 0.51 µs bias step (commit
       f296a38), so rst_n can be released as soon as vdda is up.
       The network was not kept, because in the CI run at commit 5e0fe6d it moved model_agreement
       at ss_1v71_125C to 26.5 % (14.7 % with the earlier core on the same commit), so the core is
       back on the 24 × 5 kOhm ladder (doc/notes/osc-varactor-bias-not-kept.md).
     - Bench varbias_start of studies/varbias.toml at tt_1v80_27C
       (doc/notes/osc-varactor-bias-start.md).
   * - V2-11
     - CI's CPU had no ceiling: extraction on the IP's benches and the flow were expected to bring
       it to about 180 minutes, past what a machine of 2 cores runs within CI's 120 minutes.
     - major
     - CI prints its CPU at its end. Two rehearsals on a clean clone with an empty HOME printed
       123.2 minutes of CPU in 42.0 minutes (commit 5e0fe6d) and 134.1 minutes in 43.5 minutes
       (commit f15c205). Both hold about 30 minutes of one core in a pfdcp run at ff_1v89_m40C
       that stalled in its operating point until signoff's limit, which the commit after
       1bf164a removes (133 s at that corner). The logic bench, its two faults and the bench
       together take about 385 s against 495 s before (doc/notes/logic-bench-cpu.md). The
       extracted netlists are not in the IP's benches yet, so their cost on the ff ten-cycle run
       was not measured, and the flow is not built.
     - The CPU line at the end of .ci/run; pending rows layout and flow.
   * - V2-12
     - Bias nodes counted through a sensitivity run per node drop out silently when a node is left
       off the list, as the MOSFETs did.
     - minor
     - The sensed nodes come from the netlist: the gate and channel of every MOS capacitor, the
       gate of every MOSFET that a capacitor ties to the tank, and the bank rail. Their DC
       sensitivities come from pushes on a third copy of the oscillator, and a weighted .noise
       counts their correlated noise. The bench fails on any noisy element of the oscillator that
       neither the tank nor a sensed node reaches, and with the varactor gates left off the list the
       ladder fails. A 1 MHz tone on one varactor gate in a transient gave a sideband 0.90 dB above
       the path's prediction (tools/noise_tone.py, run once outside CI). The FoM at the lock point
       reads 180.0 dB at tt_1v80_27C (commit e859811; doc/notes/noise-bias-nodes.md,
       doc/notes/noise-bias-push-fit.md).
     - tests/test_netlist.py (a bias node left off leaves its network uncounted); every run of the
       noise bench; project row osc_fom, pending ``fujclk:spec:osc_fom``.
   * - V2-13
     - The reference stops within about 12 ns of the first loop close, or about 40 ns after a
       relock's close. The watchdog counted stale cycles only after it had seen the ref/8 toggle
       change, so nothing was latched for the whole loss and the sequencer waited in lock wait.
     - critical
     - The stale count starts three cclk cycles after the watchdog's reset release. A loss once the
       loop has closed on its codes relocks from them, before the first lock too, and sets lol. A
       loss 10 ns after the first close is latched after 124 ns and relocks 3.68 µs after the
       return, and one 36 ns after a relock's close is latched after 95 ns and relocks after
       3.51 µs. With arm low before the first lock, the filter's state moves 437 mV before the
       latch (doc/notes/logic-unarmed-loss-after-close.md).
     - Logic bench cases loss_after_first_close and loss_after_relock_close. With the watchdog of
       v0.2 in a copy of this branch, loss_after_relock_close fails (nothing latched, lol not set)
       and loss_after_first_close passes, since 10 ns after that close the ref/8 toggle is frozen
       at 1 in the model. logic/tb_sequence.sv (losses 10 and 36 ns after a first close, 40 to
       79 ns after four relock closes) catches the watchdog of v0.2 at 36 ns after a first close
       (doc/notes/logic-watchdog-blind-after-close.md).
   * - V2-14
     - The reset test checked only for unknown outputs and only before the first clock, so wrong
       reset values of hold and arm passed.
     - major
     - logic/tb_reset.sv compares every output with its reset value before any clock, with the
       clocks running, in a second reset given in lock with the reference stopped and after its
       release, and prints wrong_outputs. In a copy of the logic with hold's reset value at 0 (in
       the sequencer and in its reference flip-flop) and arm's at 1, it reports three wrong outputs
       (hold, arm and gate_en).
     - Project row logic_reset_values (logic.wrong_outputs, 0 on this branch) beside logic_reset;
       make logic-reset.
   * - V2-15
     - The no-lock case passed with the recount stepping away from the target, and the checks of
       div_rst at the normal start, of bypass in power-down and of preset after a calibration
       failure were met before their feature acted.
     - major
     - The recount must step toward the target that the cclk rate during it shows, with hold low,
       and the band at the normal start's close must lie within half a band step and one count of
       the target. div_rst must be held until the close and fall with pfd_rst, power-down is also
       written in bypass (mode 11), and a calibration failure after a close must find vtune
       released before it. Each of these checks, and the band-choice check, was made to fail by a
       mutated copy of the logic (doc/notes/logic-bench-checks.md).
     - Logic bench cases band_cannot_lock, normal_start, power_down_from_bypass and
       failure_after_close; planted fault recount_direction of signoff/fujclk.toml.
   * - V2-16
     - The model's late flag settled at half the rail when the pulse timer expired with late_clr
       high, the threshold of the bridge that reads it.
     - minor
     - Set wins over clear in model/fujclk_pfdcp.va, as in blocks/cp.spice. The model bench at
       tt_1v80_27C on this branch (commit 6e4d503) gives lock 19.30 µs and relock 1.20 µs, as
       before (doc/notes/model-late-flag-set-wins.md).
     - tests/test_model.py (the flag set and cleared with late_clr held high); rows lock_time and
       relock (bench model).
   * - V2-17
     - A recalibration, and a calibration failure with arm high, cleared gate_en in the same lclk
       cycle as tail code 0, while power-down waits four cycles. Window and bypass were decoded
       without a flip-flop into other clock domains.
     - major
     - Every stop of the oscillator with arm high passes through the gate-off wait, and window and
       bypass come from flip-flops. On a recalibration from lock the tail code reaches 0 52 ns after
       gate_en falls (the trace has 2 ns steps). The gate bench was not run on a recalibration, so
       the narrowest lane pulse on that exit is not measured
       (doc/notes/logic-gate-off-on-every-stop.md).
     - Logic bench case recalibration; logic/tb_sequence.sv checks every fall of the tail code
       against gate_en, with a calibration failure after a loss of lock.
   * - V2-18
     - On a fresh clone with an empty HOME, ``make`` installed packages and named no target and
       ``make help`` did not exist. ``PDK_ROOT=/nonexistent make vco`` ended in a long traceback
       that never named PDK_ROOT, ``make vco CORNER=`` said only "expected one argument",
       ``layout/qdiv.py --help`` wrote a GDS named --help, and an unwritable output gave an
       error with no path. The README drew the coils inside the IP, and its drawn areas
       differed from what ``make layout`` prints without saying which was which.
     - minor
     - ``make`` and ``make help`` list the targets and run nothing. A missing kit, an empty or
       unknown corner and an unwritable layout output each stop in under a second with one line
       naming what to set. The layout scripts take ``--help``. The README draws the coils
       outside the IP, says that the integrator supplies them as pi models and which pins they
       join, and says that its areas are signoff's bounding boxes while ``make layout`` prints
       the rows' frame (doc/notes/user-first-run.md). The model's ports, usage and levels are
       left for the v0.4 package.
     - tests/test_make.py, tests/test_layout_cli.py and tests/test_kit.py; each command run
       again on a fresh clone of this branch with an empty HOME.
