============
Review table
============

Every finding of the design review of the plan (R1 to R15) has one row here, and so has every case filed later (C1 and C2 from a second review of the plan, C3 to C12 found in the project's own runs, C13 and C14 filed as issues on the documents, T1 to T4 from the review of the conduction-window change, U1 to U6 from the review of the phase-held generator, waveform model and budget change, V1 to V5 from the review of the npn13G2 simulation change, W1 to W3 from the review of the LO-drive change, and M1 and M2 from two seeded mutation probes). Each row gives the failing case, its severity, what the project does about it, and the test or run for it now or the step of the order of work that will bring one. A finding whose fix is not built yet is open. Where it belongs to a row of the specification or to a project check, that row stands on ``signoff/pending`` until the step is built.

The design review gives no severity, so the grades below were set by the project from the effect of each failing case. High means a binding row of the specification could pass or fail wrongly, or the block could miss a limit. Medium means a figure is imprecise or a run costs more than its budget, without a wrong verdict. Low is a matter of planning or of the order of work.

Design review of the architecture
=================================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The IF buffer's common mode keeps every switch off
     - An emitter-follower base at about 1.03 V as the hold node puts the channel there, where ron is 10 kΩ, so the 1 GHz gain falls by some 30 dB.
     - high
     - Partly built. The plan sets V_CM between 0 and 0.5 V inside the block, fixes the gate levels, puts the body on VSS and couples the buffer input through cap_cmim. ``vband_if_buffer`` makes V_CM from VDD with an rppd divider, holds each IF node at V_CM through an rppd resistor and couples it to its emitter follower through a cap_cmim, whose base is biased near VDD on its own. Every switch body is on VSS in the quad template. The top netlist ``vband_mixer`` carries V_CM to RFP and RFN through two more rppd resistors.
     - ``tests/test_ifbuffer.py::test_dc_levels_hold_the_plan`` runs an operating point of the top netlist ``vband_mixer`` at every corner. It fails when V_CM or any of the quad's RF and IF nodes leaves 0 to 0.5 V, and ``test_dc_check_at_the_range_ends`` and ``test_dc_levels_refuse_missing_or_garbled_output`` show a level just outside the range and a missing or garbled output failing. In ``runs/if_buffer_corners.md`` (``gismixsizer buffer-corners``) V_CM is 0.190 V at slow, 0.201 V at tt and 0.212 V at fast, the quad's RF and IF nodes lie within 1 mV of it, and the quad bench's gate high level stands 0.988 to 1.010 V above it. The same operating point prints both gates' rest levels, and the conversion bench prints both gate pulses' high and low levels at every corner (``runs/conversion_corners.md``). Neither gate level is judged against a limit in the top netlist yet, and review row C6 holds the high level's miss at slow.
   * - R2
     - γ taken from the off impedance at fRF makes the model read 4 to 7 dB low
     - 3 fF across a 92 Ω switch gives γ of about 10 and a model of −9.0 dB, where the transient gives −5.3 dB.
     - medium
     - Built, with the misses listed. ``gismixsizer.model`` computes expression (1) of *Subsampling resistive mixer in the 46–65 GHz band integrated in 0.13 µm BiCMOS technology* and takes γ as the hold node's resistive leak over ron. ``gismixsizer model`` reads both from a DC sweep of the extracted quad's hold node at each corner. The duty and rise-time limits include the loading factor of the same runs. The misses are not fixed. ``doc/model.md`` reads the limits as limits on the switch's conductance pulse, so a gate pulse must be read through the switch's conductance before the limits apply.
     - ``tests/test_model.py::test_conversion_gain_against_hand_calculation`` checks expression (1) at one point. ``tests/test_modelstudy.py::test_on_resistance_against_an_ac_run`` checks ron against an .ac run, and ``tests/test_modelstudy.py::test_leak_against_a_dc_slope`` checks the leak against the slope of a DC sweep, both at tt. In ``runs/model_validation.md`` the quad bench ran at nine gate trapezoids and three corners. Given the gate pulse's d and τr, expression (1) misses the bench by more than 2 dB at six of them, all listed in ``doc/model.md``. Given the duty and rise time of the switch's conductance, it comes within 2 dB at eight of nine at tt. With the leak of 16 kΩ that the sizing states for each hold node (C7), the device table's run (``doc/devices.md``) gives the sized switch a least γ of 222 over its fifteen corners, and ``doc/model.md`` gives the limits at that γ.
   * - R3
     - The optimiser can afford about 15 trials
     - Seven one-at-a-time corners with eight band points each cost 31 core-minutes a trial, and TPE spends its first 10 trials at random.
     - medium
     - Not built yet, step 12. The optimiser will screen by model, run tt first, prune at the first failing corner and run the band and Monte Carlo only for finalists.
     - Step 12, the recorded optimiser run, which must state its trial cost and count.
   * - R4
     - The optimiser and signoff judge different circuits
     - ron at V_CM of a 10 µm switch is 92 Ω at tt, 101 Ω at ss alone and 130 Ω at signoff's slow corner, and cap_cmim moves too, so a sizing on the gain limit misses after extraction. VCTRL typed into decks goes stale.
     - high
     - Partly built. Corners are read from the locked file, and sized values reach the benches only through ``build/params/vband.spice``. The device table (``doc/devices.md``, written by ``gismixsizer table``) takes every cornerMOSlv section at the temperature and supply of every locked corner. The first guard band is measured. Re-simulating finalists extracted is not built yet and comes with the optimiser in step 12.
     - ``tests/test_spice.py::test_corners_follow_the_locked_file`` reads the corners from the locked limits file. ``tests/test_netlist.py::test_deck_holds_no_sized_value`` checks that no bench deck sets a sized value. The first guard band is in ``runs/quad_guard_band.md``. In the table's run named in ``doc/devices.md``, the sized switch has a ron of 60.4 Ω at 1.2 V at tt and 72.0 Ω with mos_ss at the slow corner's 85 °C and 1.425 V. The model study's run (``doc/model.md``, ``runs/model_validation.md``) finds the extracted quad 8.9 Ω higher at each of the three corners. The tests under "Second simulations" in ``tests/test_devices.py`` check ron, roff and the capacitances at tt against second simulations. The test of the optimiser's corner list comes with step 12.
   * - R5
     - The pulse-generator current does not fit the 7 ps rise
     - A differential pair with a 12 mA tail and 58 Ω loads gave an 8.9 ps edge and a 0.4 V swing, and a 7 ps rise needs about 39 mA for both generators.
     - high
     - Built at step 4 for the pulse generator alone, and replaced since. The first generator was a push-pull of an npn13G2 pull-down and a 40 µm sg13_lv_pmos pull-up, both driven by the LO in class C, so no device draws current while the gate rests. A resistive pull-up after a second inversion was simulated beside it as a study netlist and lost on current (``runs/pulse_output_stages.md``, which keeps that first generator as attempt P0). The generator on the block is attempt F2 of ``runs/pulse_generator_attempts.md``: the same push-pull with a 10-emitter npn on an emitter floor and a weaker pull-up bias. Its gate rises in 16.0 to 17.7 ps on the extracted quad, and its conduction window's rise is 7.4 to 8.8 ps (``runs/pulse_corners.md``). The τr is not fed back into the model study yet.
     - ``runs/pulse_output_stages.md`` (``gismixsizer pulse-stages``) sets each stage's swing, levels, τr and current from a hand calculation beside the simulation at tt, and lists the pairs that miss a factor of 2. ``runs/pulse_corners.md`` (``gismixsizer pulse-corners``) gives both generators' current at every corner, at most 3.58 mA against the 14 mA of the current budget (fast, extracted quad). ``tests/test_pulsestudies.py::test_hand_formulas`` checks the hand formulas at one point. The supply bench gives the block's current at every corner, and at tt on the extracted quad it lies 0.5 % above the sum of the cells' currents from their own benches (``runs/conversion_corners.md``, hand sum).
   * - R6
     - The settling check voids the clean feed-through run and the bias-short fault
     - On a symmetric netlist the differential fLO level is numerical noise near −290 dBc that jumps by several dB between windows, so the run prints nothing. A stuck gate makes the IF zero.
     - high
     - Built for the quad, pulse, conversion, feed-through, band and VCTRL benches. Settling is judged on large quantities: the IF tone, the 2fLO level on IFP and the IF DC levels on the quad bench, and on the block's benches both generators' bias, base and pulse levels, the supply current, the VCM, hold and RF levels and the IF tone on the hold nodes and on the loads. The feed-through bench judges the fLO level of each load on its own, and a change smaller than the level of −70 dBc counts as none. Differential residues are printed as computed with a floor, and a figure is printed even when the circuit fails. A run whose gate stops pulsing prints a duty of 0 and its failing figures and exits 0, so the row fails instead of the run.
     - ``tests/test_quadpost.py::test_balanced_residue_still_prints`` and ``tests/test_feedthroughpost.py::test_balanced_case_still_prints`` show a perfectly balanced residue printed with its floor. ``tests/test_quadpost.py::test_stuck_gate_prints_failing_gain``, ``tests/test_conversionpost.py::test_stuck_gate_prints_failing_gain`` and ``tests/test_feedthroughpost.py::test_stuck_gate_still_prints`` show a stuck gate printing its failing figures, and ``test_settling_floor_of_a_load`` judges a load's fLO just inside and just past the floor. In ``runs/conversion_corners.md`` (``gismixsizer conversion-corners``) the bias-short fault settles and prints its gain at every corner. In ``runs/feedthrough_spread.md`` (``gismixsizer feedthrough-spread``) the balanced block without mismatch settles at every corner and prints its residue of −72.6 to −108.4 dBc, which still falls from window to window.
   * - R7
     - The optimiser works at conditions signoff never judges
     - At ss, 85 °C and 1.425 V, ron is 25 % above ss at 27 °C, and one extra picosecond of gate ramp from wiring costs 0.56 dB.
     - high
     - Partly built, as R4. For each W and V_CM the device table prints the worst ron, roff, on-state gate capacitance and γ over the fifteen pairs of section and locked condition, with the pair where each lies. The optimiser comes with step 12.
     - As R4. The worst values are in ``doc/devices.md``.
   * - R8
     - The sinc fault stays within the 2 dB band at the design's duty
     - At d of 0.08 to 0.12 the wrong sinc moves the model by only 0.9 to 2.0 dB, and misses do not fail CI.
     - medium
     - Not built yet, step 10. The agreement check will take two or more points at a measured d of 0.18 or more and fail on an unlisted miss or a missing simulation. The ideal-trapezoid validation of the model already has three points at a gate-pulse d of 0.18 or more, but their conduction duties in the same run lie below 0.18.
     - Step 10, the sinc fault patch against the agreement check (row ``project:fault:sinc_ratio`` of ``signoff/pending``). The three points are in ``runs/model_validation.md``. ``tests/test_model.py::test_conversion_gain_against_hand_calculation`` fails on fLO/fRF in the width term.
   * - R9
     - The quarter-width fault may stay under −30 dBc
     - One switch at a quarter width gave −23.6 dBc with 16 µm on 100 fF but −32.3 dBc with 16 µm on 300 fF.
     - medium
     - Built. ``tests/faults/quarter_width_switch.patch`` draws switch 1 at a quarter of its width in the quad template and in the layout generator, and the feed-through bench prints the fLO level on both quad outputs. The fault was run over the optimiser's bounds before its entry was written. At the sizing (16 µm on 100 fF) it lifted the feed-through under the first generator to −23.62, −28.38 and −19.13 dBc at tt, slow and fast, so the entry ``quarter_width_switch`` plants it against ``lo_feedthrough_corners``. Under the clamped generator it gives −26.54, −30.62 and −23.10 dBc, so the row still fails at tt and fast and signoff catches the fault, but at slow the row holds under it by 0.62 dB, so the fault is no longer caught at every corner, which stands as a listed miss. The design was not made weaker to catch it. Within the bounds it is not caught on 400 fF at any width, and not on 100 fF at 4 µm at any corner, so a sizing there would leave the fault uncaught. The entry names ``lo_feedthrough_corners`` and not ``lo_feedthrough``, because signoff gives each fault run two jobs, and forty mismatch samples of about 95 s would take some 30 minutes there.
     - ``runs/feedthrough_quarter_width.md`` (``gismixsizer feedthrough-fault``) holds the fault at 4, 16 and 40 µm on 50, 100 and 400 fF at every corner. ``tests/test_layout.py::test_planted_quarter_width_switch_draws_a_quarter_gate`` applies the patch to a copy and measures 1.56 µm² less gate area in the drawn quad, and ``tests/test_netlist.py::test_quarter_width_patch_narrows_switch_one`` reads 2 µm against 8 µm per half in the netlist. In the sign-off run of the first generator (CI at commit 9cd7797) the faults check caught it on ``lo_feedthrough_corners/schematic`` at every corner, with −28.36 to −19.09 dBc. In that of ``runs/signoff_quad.md`` (CI at commit 37958bb, clamped generator) it caught it at two of the three corners, with −30.63 to −23.10 dBc.
   * - R10
     - Starting from the LO-off operating point leaves the bias moving
     - The class-C base self-biases through its coupling when the LO starts, and a 10 ns tail reads the gain up to 1 dB wrong in 1 ns windows.
     - high
     - Built for every bench. The quad has no bias network, so 1 ns of warm-up before three 1 ns windows is enough. The pulse, conversion, supply, feed-through, band and VCTRL benches start warm (U1, U3). A pre-run of 15 ns at a 1 ps step and looser tolerances from the operating point ramps ``VCTRL``, and on the pulse bench the supplies, and its end state starts the fine transient. The fine transient runs 8.1 ns on the pulse, conversion, supply and feed-through benches and 14.1 ns at each band point. The VCTRL bench holds its first step for 6 ns from the warm state and each later one for 23 ns. Every judge reads the supply current, the bias and pulse levels and the tone or level that the bench measures.
     - ``runs/quad_warmup.md`` records 30 ns of the quad bench at tt. The warm-up runs below each ran the pre-run and then 30 ns of fine transient with the block's generator. ``runs/pulse_warmup.md`` (``gismixsizer pulse-warmup``) records the pulse bench at tt on the schematic quad and at slow and fast on the extracted quad, which first pass from 2, 2 and 5 ns and ask for 8.1 ns. ``runs/conversion_warmup.md`` (``gismixsizer conversion-warmup``) records the conversion bench at tt and fast on the schematic quad and at slow on the extracted quad, which first pass from 2, 5 and 1 ns and ask for 8.1 ns. ``runs/feedthrough_warmup.md`` (``gismixsizer feedthrough-warmup``) records one mismatch sample of the feed-through bench at tt, which first passes from 2 ns. ``runs/band_warmup.md`` (``gismixsizer band-warmup``) records every band point at tt and fast, which first pass from 2 and 5 ns with 3 ns windows and ask for 14.1 ns, and the VCTRL bench with 20 ns steps at tt, whose later steps pass within 6 ns of their ramps down to 0.8 V and within 17 ns at 0.7 V. ``tests/test_pulsepost.py::test_unsettled_current_names_it`` shows a drifting supply current named and failing. The VCTRL bench at fast does not settle on its first step (``runs/band_corners.md``), and signoff runs it at tt only.
   * - R11
     - No named pulse-generator topology meets the current row
     - A resistive pull-up for a 7 ps rise into 65 to 80 fF needs about 35 Ω and sinks 26 to 31 mA while low, against a floor of about 1.5 mA per generator.
     - high
     - Built at step 4, as R5. The block's generator draws 1.35 to 1.79 mA each over the three corners on the extracted quad (``runs/pulse_corners.md``), and the whole block 4.93 to 7.36 mA on the supply bench with the extracted quad (``runs/conversion_corners.md``), so the current budget has room, but the gate rises in about 17 ps, slower than the plan's 7 ps, and its high level moves with the corner and with fLO (C6, C9).
     - As R5. In ``runs/pulse_output_stages.md`` the resistive pull-up sized for the first generator's τr draws 5.0 mA against 1.73 mA at tt.
   * - R12
     - Transients end before the HBTs warm up
     - rth·cth is 4.9 ns, and a class-C test drew 2.98 mA at 1 to 2 ns and 3.22 mA at 29 to 30 ns, while the last two 1 ns windows agreed within 1 %.
     - high
     - Built for every bench, as R10. The supply current is part of every block bench's judge. The npn13G2's thermal node is an ordinary node of the kit's subcircuit, so the warm start carries it into the fine transient (U3). The VCTRL bench's later steps start without a pre-run, so each one's last judged window starts at least one thermal time constant (5 ns) after its first passing window.
     - ``runs/conversion_warmup.md``, section "Starts": at tt the warm start with every thermal node set back to 0 K of self-heating moves the gain from −3.047 to −3.041 dB and stands.
   * - R13
     - The optimiser uses the whole gain margin on the schematic
     - A sizing at −12.0 dB on the schematic loses 1.2 to 2.7 dB when extraction stretches τr from 7 to 8.4 to 9.8 ps.
     - high
     - First guard band recorded. The plan takes guard bands from the schematic-to-extracted difference of the quad and of the block, and the optimiser uses them. The block's guard band comes with step 14, and the optimiser with step 12.
     - In ``runs/quad_guard_band.md`` the extracted quad loses 1.38 to 1.62 dB of EMF-referred gain against the schematic over the three corners. The block's guard band comes with step 14.
   * - R14
     - The noise-figure bench cannot repeat within 120 s
     - 13 ns of record gives some 13 bins near the IF and a scatter of about ±1.1 dB, so identical runs differ by some 2 dB.
     - medium
     - Not built yet, step 16. The noise bench will state its precision, size its record from it, print a confidence interval and keep a budget per corner.
     - Step 16, the noise bench's precision measured once over several seeds (row ``project:stretch:noise_figure`` of ``signoff/pending``).
   * - R15
     - Steps 5 and 8 of the order of work are far larger than three hours
     - Step 8 held three layouts, the top, the ring, two faults and extracted closure, and each whole signoff run takes some 35 minutes on 2 cores.
     - low
     - Planned. The order of work is split into sixteen steps, and work in progress is iterated with ``signoff sim`` and ``--only``.
     - The issue list, which follows the sixteen steps.

Cases from a second review of the plan
======================================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - A lossy or dead IF buffer passes every binding row
     - With a lossy or dead IF buffer, the gain and spread rows still read V_IF before the buffer, and the feed-through row improves with the loss.
     - high
     - Built. The sign-off configuration holds the project's own row ``if_buffer_gain``, which is not a stretch row. It requires the buffer's differential gain at fIF, from the hold nodes to the two 50 Ω loads on the ``ifbuffer`` bench, to reach −6.3 dB at every corner. The floor is the least hand-calculated gain over the corners (−5.26 dB at slow) less 1 dB. ``gismixsizer.ifbuffer.floor`` reads the limit from that row, so that the optimiser can refuse a sizing through it. Until the buffer has a layout, the row's extracted item stands on ``signoff/pending``, and its schematic item gates CI with no pending row.
     - ``runs/if_buffer_floor.md`` (``gismixsizer buffer-floor``) gives the hand calculation beside the bench at every corner, with the bench 0.16 to 0.27 dB below it. The fault ``lossy_if_coupling`` of the configuration shrinks both coupling capacitors to 5 µm square. In the sign-off run of ``runs/signoff_quad.md`` (CI at commit 37958bb) it brought the gain to −9.63 dB at slow and −6.82 dB at fast, and the faults check caught it on ``if_buffer_gain/schematic``. A run of ``signoff run --only spec`` on a copy of the project with the same patch, made while building, ended in SIGNOFF FAIL, so a lossy buffer fails CI. ``tests/test_ifbuffer.py::test_planted_lossy_coupling_fails_the_floor`` applies the same patch to a copy of the templates and requires the tt gain below the floor, and ``test_floor_just_inside_and_just_past`` judges gains 0.01 dB on either side of it. ``runs/quad_lossy_coupling.md`` keeps the case itself: coupling each IF node through 20 fF into a 100 fF follower input raises the gain at the quad's outputs from 2.35 to 4.63 dB, while the follower input receives −10.93 dB.
   * - C2
     - A differential feed-through figure cannot see a mismatch between the two pulse generators
     - A mismatch between the two pulse generators puts fLO in phase on both IF nodes, where the differential figure cancels it.
     - high
     - Built. ``feedthrough.lo_dbc`` sums the fLO power of both 50 Ω loads against the available LO power, and the bench prints its differential and common-mode parts beside it. Over the 40 mismatch samples of the row ``lo_feedthrough`` the common-mode part carries nearly all of the power, and it follows the difference between the two gates' high levels (C8).
     - ``tests/test_feedthroughpost.py::test_figures_against_hand_calculation`` compares the sum and both parts with a hand calculation from two unequal load phasors, and ``test_sum_catches_in_phase_feedthrough`` shows equal in-phase tones counted in full while the differential part sits at its floor. In ``runs/quad_pulse_mismatch.md``, with the LON gate dead, fLO on each IF node is −34.7 dBV and in phase. In ``runs/feedthrough_spread.md`` the worst sample gives −31.50 dBc with a differential part of −69.05 dBc.

Review of the conduction-window change
======================================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - A rule that lists short conduction windows as expected misses hides the sinc fault
     - At 100 fF every conduction duty below 0.228 has a window shorter than the 12 ps charge time, so points meant to catch the sinc fault would be listed and its 4.8 dB error would pass. The real missing term is the hold node's droop at fIF.
     - high
     - Partly built. No rule lists misses in advance. ``model.droop_db`` computes the droop term 20·log10|1 + j2π·fIF·(R_S/2 + ron)·C_hold/(2d)|, and ``gismixsizer model`` prints it beside each validation point with expression (1) at the conduction window less the droop. With it the model lies within 1 dB of the bench at 26 of the 27 runs and within 2 dB at all 27. The one run past 1 dB is d = 0.08, τr = 3 ps at slow, 1.44 dB below, where the window is 2.4 ps. At the sized 100 fF the droop moves the rise-time limit by 0.05 ps and the duty limits at 7 ps by 0.0008 at most. The agreement check over (W, ``VCTRL``) points, where the sinc fault must be caught, is not built yet (step 10).
     - ``tests/test_model.py::test_droop_against_hand_calculation`` catches a factor of 2 in d or in C_hold, and ``test_droop_refuses_arguments_outside_its_domain`` each refused argument. ``tests/test_modelstudy.py::test_droop_agreement_counts_each_band`` judges differences on either side of 1 and 2 dB in both orders, and ``test_droop_range_against_hand_calculation`` the droop-aware duty limit. ``doc/model.md`` and ``runs/model_validation.md`` (``gismixsizer model``) hold the counts and the column.
   * - T2
     - The bias-short fault can pass the gain row
     - A gate duty of 0.50 to 0.63 conducts over 0.42 to 0.55, the width term's second lobe, and the loading factor lifts the gain above −12 dB.
     - high
     - Built. The fault's run prints the conduction duty and gain at every corner. On the block's generator the fault widens the gate past half an LO period at every corner on the extracted quad (duty 0.641, 0.581 and 0.706 at tt, slow and fast), and the gain falls to −21.85, −21.99 and −25.34 dB, so the gain row catches it. The same patch planted against the supply row is not caught, because the block then draws at most 13.56 mA (fast), and that entry stands on ``signoff/pending``.
     - ``runs/conversion_corners.md`` (``gismixsizer conversion-corners``), "The bias-short fault". ``tests/test_conversion.py::test_planted_bias_short_fails_the_gain_row_at_tt`` applies the patch to a copy and requires a gate duty above 0.5 and a gain below the row at tt.
   * - T3
     - The conduction targets are judged at the corners where the window moves least
     - The half-conductance gate level of a 16 µm switch moves more at ss, −40 °C and at ff, 85 °C than at the locked corners, which moves a fixed gate ramp's conduction duty from 0.12 to 0.103 and 0.155.
     - medium
     - Run once outside CI. ``spice.crossings`` names slow_cold (slow's sections at −40 °C) and fast_hot (fast's sections at 85 °C), both at 1.425 V. Under the real pulses the gate's peak moves with the condition too. Under the block's generator the conduction duty on the extracted quad is 0.114 at slow_cold against 0.123 at slow, and 0.172 at fast_hot against 0.163 at fast. The extracted quad meets −12 dB at both crossings (−1.80 and −3.33 dB), and the schematic quad at fast_hot gives −4.50 dB, −6.12 dB with the largest guard band taken off.
     - ``runs/pulse_crossings.md`` (``gismixsizer pulse-crossings``). The row ``project:check:pulse_gain_crossing_fast_hot`` left ``signoff/pending`` with the clamped generator. ``tests/test_pulsestudies.py::test_crossing_schematic_gain_just_past_the_row`` judges gains 0.01 dB on either side of the row, and ``tests/test_spice.py::test_crossings_take_the_other_extreme_temperature_at_the_lowest_supply`` the crossings' conditions.
   * - T4
     - The optimiser's screen cannot produce the model's new inputs
     - The device table stopped at a 1.0 V gate, so the screen could not read the switch's conductance window.
     - high
     - Partly built. ``gismixsizer table`` writes ``doc/devices_conductance.csv``, the sized switch's conductance from 0 V to VDD in 25 mV steps for every section at every locked condition, and ``model.switch_conduction_window`` reads a gate trapezoid's conduction window through it. The generator's gate-waveform table and the optimiser come with step 12.
     - ``tests/test_devices.py::test_committed_sweep_against_the_hold_node`` compares the sweep at 1.2 V with the model study's hold-node sweep, a second simulation, within 2 % (−0.12 %), and ``test_model_reads_the_sweep_as_the_hold_node_gives_it`` the conduction window read both ways. ``test_conductance_sweep_refuses_a_missing_file``, ``_a_garbled_line``, ``_a_missing_sweep`` and ``_gate_volts_that_do_not_rise`` show each bad input failing.

Review of the phase-held generator, waveform model and budget change
====================================================================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - U1
     - A record of 8 ns voids every band run
     - The 65 GHz point puts the band's tones on a 1/3 GHz grid, so each window is 3 ns, and three windows with one LO period need more than 9 ns. An 8 ns record fails every band point as too short, and the nine VCTRL steps can't fit either.
     - high
     - Fixed. Each warm-started bench's fine record is its warm-up from the warm start, its three judged windows and one LO period, rounded up to 0.1 ns: 6.1 ns on the conversion, supply and feed-through benches, 5.1 ns on the pulse bench and 12.1 ns at each band point, whose windows are 3 ns. The VCTRL bench holds its first step for 6 ns and each later one for 9 ns, whose nine steps fit in one 78 ns transient. Its later steps held 8 ns under the first generator, and the clamped generator's last step at 0.7 V first passes 3 ns after its ramp, so they were lengthened by 1 ns. The plan asks for the warm-up at tt. The conversion and band benches settle later at fast, so their records are set from there. A first CI run with the band's record set from tt alone voided the band at fast, where the pulse high level moved by 2.1 to 2.3 mV between 3 ns windows against 2 mV.
     - ``runs/conversion_warmup.md``, ``runs/pulse_warmup.md``, ``runs/feedthrough_warmup.md`` and ``runs/band_warmup.md``, each with 30 ns of fine transient from the warm start (R10). The costs of the benches in CI are in ``runs/signoff_quad.md`` (U4, C10).
   * - U2
     - A conduction rise of 0.06 LO periods costs about ten times a generator's current
     - The conductance rises from 10 % to 90 % over the top part of a rail-to-rail gate swing, so an exponential edge needs a time constant near 1 ps for a 3 ps conduction rise. A resistive pull-up that fast draws tens of milliamps while the gate is low, and an edge-only stage needs about 0.25 V/ps. The block drew 1.25 times its tt current at fast.
     - high
     - Partly built. The rise target is gone from the plan, holding the gate waveform in LO phase is the requirement, and every generator's current is judged at fast. ``gismixsizer waveform-targets`` maps the worst gain at 58 GHz and the worst band spread over the locked corners against the conduction duty (0.06 to 0.30) and rise (0.02 to 0.15 LO periods), for windows held in LO phase and in seconds, with each rise's hand current on two sized gates at fast. At fast the conductance passes 10 % and 90 % of its way at 50 % and 92 % of the 1.575 V swing, so a rise of 0.06 LO periods (3.2 ps) needs a pull-up of 23.7 Ω drawing 66.5 mA while the gate is low, or 15.0 mA during the edge of an edge-only stage. No rise of the map lets a resistive pull-up fit the 7 mA budget. An edge-only stage fits it from a rise of 0.13 LO periods, where the best window is d = 0.14, with a worst gain of −1.15 dB and a worst spread of 0.40 dB held in LO phase (5.04 dB held in seconds), all on the schematic quad. ``gismixsizer pulse-attempts`` screened eleven generators on the pulse bench. At fast and 58 GHz one generator draws 2.09 mA (P0, the first generator), 4.54 mA (P1), 4.09 mA (P2), 7.34 mA (D1), 4.65 mA (C1), 6.94 mA (C2), 4.64 mA (C3, on the block), 7.22 mA (I1), 6.21 mA (I2), 9.67 mA (M1) and 0.91 mA (B1, which does not pulse), and each hand calculation lies 0.62 to 1.07 times the simulation there. The push-pull stages whose gate level holds over the band (P1, D1) draw 4.5 to 7.3 mA with their window past the width term's first null. The clamped stages reach the first lobe with a conduction rise of 4.0 to 8.1 ps, whose hand edge current is 1.7 to 3.4 mA, and doubling the pull-up (C2) adds 2.3 mA at fast without holding the window over the band. No attempt meets the spread row, and the block takes C3 for its gain and current.
     - ``runs/waveform_targets.md`` and ``runs/waveform_targets.png`` (``gismixsizer waveform-targets``). ``tests/test_waveformstudies.py::test_hand_current_against_hand_calculation`` checks the hand currents against the plan's case (53 % and 95 % of a 1.5 V swing, 53 fF, 3 ps: 72.8 mA and 13.8 mA), and ``test_best_window_just_inside_and_just_past_each_limit`` and ``test_best_window_takes_the_greatest_worst_gain_in_both_orders`` the choice of the window. ``runs/pulse_generator_attempts.md`` (``gismixsizer pulse-attempts``) gives each attempt's current at tt, slow and fast with its hand calculation, and ``tests/test_generatorstudies.py`` checks the hand currents of each kind of stage at one point, the choice in both orders and the rows just past each limit.
   * - U3
     - A warm start can lose two faults and pass a stale thermal state
     - A layout fault reaches only the nets labelled in the top cell, so a fixture's initial conditions for inner bias nodes can't land, the run starts cold and a short record voids the fault. A thermal error that decays with 4.9 ns changes by only about 5 % between 1 ns windows, so a 1.66 dB error passes the settling rules and leaves 0.36 dB in the figure.
     - high
     - Fixed with a pre-run inside the same deck. Each warm-started deck runs 15 ns at a 1 ps step and looser tolerances, writes every node of the circuit with ngspice's ``wrnodev`` as ``.ic`` lines, and sources itself under them for the fine transient, which zeroes qco again (V1). The pre-run names no node, so it follows any patched copy, and every mismatch sample and fault run starts from its own pre-run. The npn13G2's self-heating is the VBIC thermal node ``t`` of the kit's ``npn13G2`` subcircuit, so ``wrnodev`` writes it and ``.ic`` carries it. No committed warm-state fixture is used. The remaining slow mode of the supply current stands as C11.
     - ``runs/conversion_warmup.md``, section "Starts": a deliberately wrong start, a pre-run of 1 ns in place of 15 ns, voids the bench's figure on ten settling quantities, and a warm start with every thermal node at 0 K moves the gain by 0.006 dB and stands. The fault runs of each CI run start from their own pre-runs (``runs/signoff_quad.md``).
   * - U4
     - The budget lines do not add up to 60 minutes on two cores
     - The earlier lines summed to about 3,900 core-seconds on the schematic against a 3,500 line, and to 6,470 on the extracted top before pytest, building, DRC, LVS and extraction were counted.
     - medium
     - Measured, not met. The plan's budget is one closed sum on the extracted block, 6,710 of 7,200 core-seconds, with every item, corner and fault. The CI run pinned to 2 cores at commit 9cd7797 took 41.2 minutes (2475 s) with the schematic block, against the plan's target of about 40 minutes, and pytest took 152 s against its 300 core-seconds. Its benches cost 4536 core-seconds against the 2712 that their lines allow on the schematic (C10), so the closed sum does not close yet.
     - ``runs/signoff_quad.md``, with the 8-core CI run at commit 37958bb (931 s, clamped generator) beside the 2-core one at commit 9cd7797 (first generator).
   * - U5
     - The screen's gate-waveform table has no axis for the generator's own bias
     - On the push-pull generator the pull-up's bias, not ``VCTRL``, set the gate's peak (``VCTRL`` moved it by 49 mV), and a fall of 174 mV in the peak moved the gain by 3.95 dB.
     - medium
     - Open. The plan gives the optimiser's gate-waveform table a coarse bias axis, builds it at 46, 58 and 65 GHz only where the waveform is held in LO phase, and counts its cost in the optimiser's 60 minutes. ``gismixsizer.waveform`` reads such a table (``waveform.from_table``), and the optimiser that builds and screens with it comes with step 12.
     - Not built. The optimiser's recorded run with the table's cost comes with step 12. ``tests/test_waveform.py::test_table_reads_a_period_and_refuses_garbled_or_missing_files`` covers the table reader.
   * - U6
     - The package's layers contradicted themselves
     - The optimiser and the command line were put in the core, which may import neither a bench nor a study, while both call them.
     - low
     - Open. The plan puts the optimiser and the command line above the benches and studies, with nothing importing them. The package still has its flat modules, and ``gismixsizer.waveform`` sits in the core, importing only the device table, the measurements, the corners and the design files. The move comes with step 11.
     - Not built. A test of the import direction comes with the package move (step 11).

Review of the npn13G2 simulation change
=======================================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - ``reset`` undoes the change before the judged run
     - The warm start loads the circuit again, and ``reset`` does too, so a change made once before the pre-run leaves the fine transient at qco = 1e-18 while the log shows a stale table of zeros.
     - high
     - Built. The changes and the table sit in the ng_script that the alias ``npn_qco`` sources, and every bench calls it at the start of its control block, which runs again after each load, and after each ``reset`` of the band loop. The runner and every post script require a full table of zeros after the last load and before each analysis.
     - ``tests/test_npnmodels.py::test_change_follows_the_warm_start_reload`` runs a deck with the warm start's reload and refuses a copy that changes the models only before it. ``test_stale_partial_or_garbled_table_fails`` covers a stale, partial, garbled or unended table, and ``test_post_script_refuses_a_run_that_kept_qco`` each bench's post script.
   * - V2
     - Extracted netlists do not have the schematic's paths
     - signoff renumbers devices, and a device of more than ten emitters is drawn as parallel PCells, so a fixed list of schematic paths finds no model in an extracted cell.
     - high
     - Built. ``gismixsizer.npnmodels`` takes the paths from ``run.sp`` and the files it includes, which is the netlist that signoff or the runner simulates, through every level of subcircuit. A wrong path is an ngspice error, which voids the run. No generator is extracted yet, so the extracted case is shown on a test netlist only.
     - ``tests/test_npnmodels.py::test_nested_netlist_gives_every_renumbered_and_parallel_device`` and ``test_nested_netlist_runs_with_the_change`` read and run nested cells with renumbered and parallel devices, and ``test_wrong_path_is_an_ngspice_error`` shows the loud failure.
   * - V3
     - Convergence measured on a generator that never switches passes any step
     - With the change, the clamped generator at its sized VCTRL never conducted, so its figures did not move with the step.
     - high
     - Built. ``gismixsizer step-convergence`` counts a halving only where both runs settle and the switches conduct, and records the hash of the cells and of the rendered parameter file with the kind of netlist. It must run again when the generator, the LO drive or the netlist kind changes.
     - ``runs/step_convergence.md``. ``tests/test_stepstudies.py::test_run_without_conduction_does_not_count`` and the tolerance tests beside it.
   * - V4
     - The convergence rule has no floor, so the feed-through bench never converges
     - The balanced schematic's differential fLO residue is numerical noise near −290 dBc that jumps by several dB between steps.
     - medium
     - Built. A feed-through below −70 dBc at both steps counts as unmoved, as in the bench's settling rule, and the bench is measured on mismatch sample 1.
     - ``tests/test_stepstudies.py::test_residue_below_its_floor_counts_as_unmoved``, and the feed-through section of ``runs/step_convergence.md``.
   * - V5
     - The closed sum no longer closes
     - The tolerances that the npn13G2 needs cost about twice as much per simulated nanosecond, and most of the closed sum runs npn13G2 decks.
     - medium
     - Partly built. Every pre-run runs at looser tolerances. The sum is measured again bench by bench in CI and recorded. A supply figure that shares the conversion run and packing on two cores are not built.
     - ``runs/signoff_quad.md`` and row C10.

Review of the LO-drive change
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - Referring the feed-through to the coupler's input eases the row by up to 3 dB in effect
     - A gate-coupled leak that does not grow with drive reads 3 dB lower against the coupler's +3 dBm than against one generator's 0 dBm.
     - high
     - Built. Each generator sees ``plo_dbm`` from its own 50 Ω source, and ``feedthrough.lo_dbc`` is referred to the power available at one generator's input, with the summed leak in dBm beside it (``feedthrough.leak_dbm``).
     - ``tests/test_feedthroughpost.py::test_figures_against_hand_calculation`` checks the reference and the leak against a hand calculation, and ``runs/feedthrough_quarter_width.md`` holds the quarter-width fault at the new drive.
   * - W2
     - The definition dropped "differential" without saying what replaces it
     - A quarter-width leak sits on IFP only, and two mismatched generators give pure common mode.
     - medium
     - Built, as C2. The figure sums the fLO power of both loads and prints its differential and common-mode parts.
     - As C2.
   * - W3
     - Nothing that keys a stored record sees the LO drive
     - A step record or warm-state fixture made at the old drive still matches after ``plo_dbm`` changes.
     - medium
     - Built. ``runs/step_convergence.md`` records the hash of the rendered parameter file, which holds ``plo_dbm``, and the project uses no warm-state fixture.
     - ``runs/step_convergence.md``.

Mutation probe
==============

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - Eight single-token mutants survived their modules' own tests
     - A probe with seed 77031 made 40 single-token mutants of ``model.py``, ``measure.py``, ``buses.py``, ``quadpost.py`` and ``devices.py`` and ran each against its module's own test files. 32 of 40 were killed. One survivor only doubles a default grid size. The other seven were inputs that no test tried: interpolation in ``model._first_crossing`` and the conduction window's rise on a coarse grid, complex DC levels in ``measure.settled``, and in ``quadpost`` the last window's gain, the last window's IF level, the largest change as the settling figure, and ``main()`` on a settled and on an unsettled raw.
     - medium
     - Fixed by tests. No product bug was found. The probe is a score, not a gate, so it is not part of CI. The grid-size survivor has no test, because a finer default grid gives the same figures within their tolerances.
     - ``tests/test_model.py::test_first_crossing_interpolates_between_samples`` and ``test_conduction_window_rise_on_a_coarse_grid``, ``tests/test_measure.py::test_settled_absolute_takes_complex_levels_with_no_imaginary_part``, and ``tests/test_quadpost.py::test_gain_comes_from_the_last_window``, ``test_if_level_comes_from_the_last_window``, ``test_settling_figure_is_the_largest_change``, ``test_post_prints_the_figures_of_a_settled_raw`` and ``test_post_names_what_did_not_settle``.
   * - M2
     - Twelve single-token mutants of the post scripts and the pulse measurement survived their modules' own tests
     - A probe with seed 90417 made 40 single-token mutants of the post scripts, ``measure.pulse``, ``model.conduction_window``, ``model.switch_conduction_window`` and ``model.droop_db`` and ran each against its module's own test files. 28 of 40 were killed. The twelve survivors were inputs that no test tried. Every synthetic deck is steady, so the conversion, feed-through and pulse post scripts passed when they read an earlier window than the last. No test checked the IF buffer's settling figure, or its refusal of an fIF of zero, a negative one or an infinite one. No test ran ``vctrlpost.main`` past its schedule to the missing cell netlists. ``measure.pulse`` was never given a train with one short edge among longer ones, a record with too few points a period, or a one-period window over slow edges that reach past it. No test gave the conduction window a table of two rows, or ``devices.conductance_sweep`` a section of two rows or of one. No test gave the pulse bench a conductance table that starts or ends exactly at the gate's extremes, or the supply bench a sample exactly on the last window's start.
     - medium
     - Fixed by tests. No product bug was found. The IF buffer's refusal of an infinite fIF now says that fIF must be finite and positive, where it said only positive. The probe is a score, not a gate, so it is not part of CI. Each new test was run against a hand-made mutant of the line it guards, on a copy of the project, and failed there. The post-script tests now render the parameter file and the cell netlists they read into their own temporary folder, because 14 of them failed without the ``build/params/vband.spice`` that ``make build`` writes.
     - ``tests/test_conversionpost.py::test_figures_come_from_the_last_window``, ``tests/test_feedthroughpost.py::test_figures_come_from_the_last_window``, ``tests/test_pulsepost.py::test_generator_current_comes_from_the_last_window``, ``tests/test_ifbufferpost.py::test_settling_figure_of_a_current_that_steps_in_the_last_window`` and ``test_frequency_outside_its_domain_fails_with_its_own_message``, ``tests/test_vctrlpost.py::test_post_script_past_its_schedule_names_the_missing_cells``, ``tests/test_measure.py::test_pulse_judges_its_edge_rule_on_the_shortest_edge``, ``test_pulse_refuses_too_few_points_a_period`` and ``test_pulse_judges_edges_that_reach_past_a_one_period_window``, ``tests/test_model.py::test_conduction_window_takes_a_table_of_two_rows``, ``tests/test_devices.py::test_conductance_sweep_takes_two_rows_and_refuses_one``, ``tests/test_pulsepost.py::test_table_that_spans_the_gate_exactly_adds_no_note`` and ``tests/test_supplypost.py::test_swing_counts_a_sample_on_the_last_window_start``.

Cases found in the project's own runs or filed as issues
========================================================

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 25 27

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C3
     - The quad bench's gate pulse lies past the trapezoid's limit of expression (1)
     - The sizing gives the quad bench d = 0.12 with a 7 ps ramp. The width at half height is 6.32 ps, so the flat top would be −0.68 ps and the pulse never reaches its 1.2 V high level.
     - medium
     - Found, not fixed, listed. ``gismixsizer.model`` refuses such a pulse, and the model study uses only pulses inside the limit. The pulse belongs to the sizing, so the quad bench's recorded figures keep it until a change of the sizing regenerates them.
     - ``tests/test_model.py::test_sizing_pulse_lies_inside_the_trapezoid`` is a listed miss (strict xfail) until the sizing changes.
   * - C4
     - The quad's RF and IF buses are not mirror images of each other
     - RFP spanned the whole row while RFN spanned only its middle, and IFP was longer than IFN. The extraction of that layout at commit a8586f7 gave 2.33 against 0.64 fF from RFP and RFN to VSS, and its guard-band run gave fLO at tt of −77.1 dBV at IFP and −85.3 dBV at IFN. A first redraw with equal lengths held the sized quad's pairs within 7 %, but only because the IF tracks happened to offset the capacitance that the end dummies add to switch 1's sources. A probe of that drawing at 8 µm in two fingers per half, run once during the change and not kept in ``runs/``, put the IF pair 24.5 % apart.
     - medium
     - Fixed in the layout generator. Every RF and IF bus runs across the whole row, and the two nets of each pair swap tracks so that each holds the near and the far track for about half the row. A third dummy finger stands at the row's centre, and the order 1 4 2 3 puts switch 1 beside an end dummy and switch 3 beside the centre one, so each LO and each IF net faces VSS once in each half. The redraw costs 0.23 to 0.27 dB of extracted gain over the three corners, against the guard-band run of the layout at commit a8586f7 (1.15 to 1.36 dB). Equal capacitances did not make fLO equal on the two IF nodes, because the wiring resistance from each IF port to its LOP and its LON switch still differs.
     - ``tests/test_buses.py::test_drawn_quad_buses_are_symmetric`` extracts the sized quad, and ``tests/test_buses.py::test_quad_of_two_wide_fingers_keeps_its_buses_symmetric`` a quad of 8 µm in two fingers per half. Each requires each pair's capacitances to VSS within 10 % of each other. In ``runs/quad_guard_band.md`` they are 2.174 and 2.130 fF for RFP and RFN and 2.921 and 2.820 fF for IFP and IFN. fLO at tt reads −93.1 dBV at IFP and −78.4 dBV at IFN, with a differential fLO of −77.3 dBV.
   * - C5
     - The quad's guard band does not carry over to real gate pulses
     - Under ideal trapezoids the extracted quad loses 1.38 to 1.62 dB against its schematic. With the generators driving the gates the difference follows the gate's high level instead, because the quad's gate wiring lowers it. Under the block's generator the extracted quad's gain less the schematic's is +0.74 dB at tt, −2.51 dB at slow and +0.66 dB at fast on the pulse bench, where at slow the wiring lowers the gate from 0.960 to 0.840 V and narrows the window from d = 0.149 to 0.123.
     - medium
     - Found, not fixed, listed. The gain is judged on the extracted quad, which signoff simulates, and it holds the row there by 7.62 dB at slow. The optimiser (step 12) must take its guard bands from runs with the generators driving the gates, not from the ideal-trapezoid quad bench.
     - ``runs/pulse_corners.md`` (``gismixsizer pulse-corners``) runs each corner on both quad netlists and prints the difference. The conversion bench repeats the comparison on the whole block (``runs/conversion_corners.md``): at slow the schematic quad gives −2.14 dB and the extracted quad −4.38 dB, and the row's schematic item, which signoff judges until the top layout exists, holds at every corner.
   * - C6
     - The generator's gate high level at slow stays below the DC plan's need
     - The generator's pmos pull-up rises at a rate set in seconds and does not reach the rail within the window, and the extracted quad's gate wiring lowers the level further. Under the block's generator the gate reaches 0.957 V at tt, 0.840 V at slow and 1.064 V at fast on the extracted quad, 0.639 V above V_CM at slow against the 0.9 V that the DC plan asks (``runs/pulse_corners.md``). The gain meets −12 dB at every corner on the extracted quad (−3.92 dB at slow on the pulse bench), because the switch conducts over a narrow window near the peak.
     - medium
     - Found, not fixed, listed. A stronger pull-up raises the level but widens the window past the width term's first null (P1 and D1 of ``runs/pulse_generator_attempts.md``). A sharper output stage within the budget left is the way out, and was not found among the thirteen attempts.
     - ``runs/pulse_corners.md``, "What must hold" (1). Row ``project:check:pulse_gate_overdrive`` of ``signoff/pending`` carries the miss.
   * - C7
     - The IF buffer leaks the hold node more than the sizing stated
     - Before the buffer existed, the sizing stated a leak of 20 kΩ on each hold node for the device table's γ. The emitter follower's input looks like about β times its 50 Ω load through the coupling capacitor, and at slow, where β is lowest, the buffer leaves 16.7 kΩ on each hold node. γ was therefore about 25 % high. At the least γ and a duty of 0.12, the blocking term of expression (1) moves by about 0.06 dB.
     - low
     - Fixed in the sizing. ``hold.leak_kohm`` states 16 kΩ, the least leak over the corners rounded down, and the device table and the model study were run again with it.
     - ``runs/if_buffer_corners.md`` gives the leak at every corner from the bench and from an .ac of the same netlist. ``tests/test_ifbuffer.py::test_buffer_meets_the_sizings_hold_statements`` fails when the buffer's least leak over the corners falls below the sizing's statement, or when its input capacitance at tt lies more than 5 % from ``hold.cap_ff``. With 16 kΩ the device table's run (``doc/devices.md``) gives the sized switch a least γ of 222 (mos_ss at slow), against 278 with 20 kΩ.
   * - C8
     - The LO feed-through over mismatch holds its row by 1.5 dB
     - Over the 40 mismatch samples at tt the first generator's worst sample gave −31.50 dBc against the −30 dBc row, and the median −43.32 dBc. Nearly all of the power was common mode, and the worst samples were those whose two gate pulses differed most in high level (+128 mV for seed 2, +127 mV for seed 7, +114 mV for seed 35). The pmos pull-up set that level, so its mismatch between the two generators put fLO in phase on both hold nodes, and the emitter followers passed it to both loads. Halving the time step on seed 2 read the feed-through 0.17 dB higher from the warm start (0.16 dB from the cold start before it).
     - high
     - Open, the row holds. The clamped generator held the two gates' high levels within 44 mV of each other, but it did not pulse in the corrected simulation. Without the clamp the pmos pull-up and its replica set the level again, so the two generators' high levels differ by up to 131 mV over the 40 samples, and the worst sample gives −32.18 dBc (seed 3) with a median of −40.95 dBc (``runs/feedthrough_spread.md``), 2.18 dB inside the row and outside the design target of −33 dBc. The optimiser (step 12) must keep the feed-through's mismatch samples among its finalists' runs.
     - ``runs/feedthrough_spread.md`` (``gismixsizer feedthrough-spread``) gives each sample's figure with its gate duty and high-level differences, and ``runs/feedthrough_warmup.md`` sample 2 at 0.2 and 0.1 ps, 0.00 dB apart. signoff runs the 40 samples in the row ``lo_feedthrough``.
   * - C9
     - The mixer-only gain climbs with fRF over the band
     - On the schematic block the first generator's gain rose from −11.88 dB at 46 GHz to −5.15 dB at 65 GHz at tt, a spread of 6.73 dB against the 3 dB row. Under the block's generator the spread is 5.35 dB at tt, 3.06 dB at slow and 5.61 dB at fast (``runs/band_corners.md``), and the gain climbs with fRF (from −7.02 to −1.67 dB at tt).
     - high
     - Found, cause known, not fixed, listed. The cause is the generator's gate waveform, which is not held in LO phase. The pmos pull-up rises at a rate set in seconds, so at tt the gate's high level falls from 1.275 V at 46 GHz to 0.980 V at 65 GHz and the conduction window's duty from 0.216 to 0.149. A generator whose gate waveform is held in LO phase is the fix, and thirteen attempts at one did not find it (``runs/pulse_generator_attempts.md``). The waveform model on each point's own gate waveforms follows the bench within 0.46 dB in gain at all 24 points (``runs/band_slope.md``). With the 58 GHz gate waveform held in LO phase at every point the model's gain spread is 0.33 dB at tt, 0.34 dB at slow and 0.28 dB at fast, and the 58 GHz shape at each point's own levels gives 68 to 78 % of the move, so the edges' timing sets most of the spread. The row ``gain_spread`` stands on ``signoff/pending`` with its figure.
     - ``runs/band_slope.md`` (``gismixsizer band-slope``) runs the band bench at every locked corner and gives, at each point, the gate duty and levels, the conduction duty and rise, the conductance's \|G3\|/G0, and the bench, expression (1) and the waveform model side by side, then the spreads of the four gate swaps. ``runs/band_corners.md`` (``gismixsizer band-corners``) gives the bench's gain, terminal ratio, loading factor and gate duty at every point and corner. signoff runs the band bench at every corner in the row ``gain_spread``. ``tests/test_waveformstudies.py::test_swaps_keep_each_points_lo_and_take_the_reference_parts`` checks the swaps, and ``test_slope_share`` the share of the move on either side of its 1 dB floor. ``runs/pulse_generator_attempts.md`` (``gismixsizer pulse-attempts``) gives each attempt's gate and conduction figures, bench and model gains and expression (1) at 46, 58 and 65 GHz and every locked corner, and its ``VCTRL`` sweep at tt.
   * - C10
     - The block's benches cost several times their budgets
     - In the CI run at commit 6d62228 on 8 cores, one run took a median of 123 s for the conversion bench against a budget of 90 core-seconds, 85 s for one feed-through sample against 25, 368 s for the supply bench against 30 (its copy of the block doubles it), and 883 s for the band's eight points against 360. The VCTRL bench took 326 s at tt. The spec check's runs add up to about 8750 core-seconds, so on the 2-core machine of the budget the spec check alone would take over an hour against 60 minutes for the whole of CI. pytest took 316 s in the CI run on a clean clone at commit 029c3d6 and 419 s in the one at commit 1570deb, both on 8 cores, against its line of 300 core-seconds. Two of its tests run the conversion bench at tt, and in a pytest run with ``--durations`` on the clone of 1570deb (404 s in all) the bias-short fault's test took 119 s and the waveform model's agreement test 111 s.
     - medium
     - Partly fixed. The warm start (U3) cut the whole CI run on 8 cores from 2621 s at commit 622eb25 to 982 s at commit fc5d019, the spec check from 1356 to 542 s, the faults check from 819 to 258 s and pytest from 389 to 153 s. The CI run pinned to 2 cores at commit 9cd7797, with the same benches, took 2475 s (41.2 minutes), pytest 152 s of it. In the 8-core and the 2-core run the benches cost 104 and 108 core-seconds for the conversion bench against a line of 88 (the closed sum's line divided by the extraction factor of 1.7), 348 and 425 for the supply bench against 88, 1042 and 1197 for the band against 794, 1180 and 1339 for the feed-through bench's 43 runs against 1138, 196 and 278 for the pulse bench against 141, 189 and 186 for the VCTRL bench against 88, 542 and 939 for the fault runs against 294, and 46 and 64 for the quad and IF buffer benches against 79. Only the quad and IF buffer and pytest (300) stay within their lines, and the benches add up to 3647 and 4536 core-seconds against 2712. On 2 cores the faults check ran 939 s of runs in 402 s, more runs at once than cores, so its figure overstates its core-seconds. The 8-core CI run at commit 37958bb, with the clamped generator and the VCTRL bench's 9 ns steps, took 931 s, pytest 155 s of it, and its benches cost 90 core-seconds for the conversion bench, 393 for the supply bench, 1016 for the band, 1140 for the feed-through bench, 211 for the pulse bench, 186 for the VCTRL bench, 511 for the fault runs and 42 for the quad and IF buffer benches, 3589 in all against 2712. The supply bench runs the block twice, both on the extracted quad. The VCTRL bench's later steps have no pre-run and keep a thermal time constant. The band needs 3 ns windows and 12.1 ns at each of eight points. With the extracted top at 1.7 times these costs, CI on 2 cores would still exceed 60 minutes. In the 8-core CI run at commit 0ae52a9, with the npn13G2 simulated correctly, generator F2 and the longer records, the whole run took 2166 s and the benches 7301 core-seconds (conversion 215, supply 826, band 1975, feed-through 2341, pulse 313, VCTRL 728, quad and IF buffer 94, faults 809), so the closed sum is further from closing (V5).
     - ``runs/signoff_quad.md`` (``gismixsizer signoff-report``) gives both CI runs' times, each check's time and each bench's core-seconds beside its line, from ``runs/signoff_costs_8cores.csv`` and ``runs/signoff_costs_2cores.csv``. Each run's time is the difference between the file times of its command and log files, and ``tests/test_report.py::test_costs_sum_each_bench_and_the_faults`` and ``test_cost_table_puts_the_most_cores_first`` check the sums and the table against file times and costs that the tests set. The earlier figures above come from the CI runs at commits 6d62228 and 622eb25.
   * - C11
     - A slow mode of the block's supply current passes the settling rules
     - From the warm start the conversion bench's supply current still moves after the windows that the bench judges. ``runs/conversion_warmup.md`` reads 7.212 mA over those windows and 7.177 mA after 30 ns of fine transient at fast (−0.5 %), and 5.919 against 5.910 mA at tt, while the gain moves by at most 0.034 dB (fast). The current changes by about 0.1 % between 1 ns windows, far inside the rule of 0.1 dB, so the figure stands with that error.
     - low
     - Found, not fixed, listed. The mode is slower than the npn13G2's thermal time constant, and its cause is not known yet. The supply row's limit is 20 mA against 7.36 mA at fast, so no verdict changes.
     - ``runs/conversion_warmup.md`` (``gismixsizer conversion-warmup``), the tables at tt and fast.
   * - C12
     - The pulse-driven benches were not converged in the time step
     - Halving the pulse bench's 0.2 ps step moved the tt gain by 2.68 dB, because ngspice 45's VBIC transient mis-stamps the kit card's qco charge.
     - high
     - Fixed by zeroing qco at run time (V1, V2).
     - ``runs/step_convergence.md``
   * - C13
     - The port tables gave no figure for VCTRL's current
     - The generator's row said "some tens of µA"; the block's said nothing.
     - low
     - Both rows give the supply bench's currents and their corner ranges.
     - ``runs/conversion_corners.md``, ``runs/if_buffer_corners.md``
   * - C14
     - The LO power's reference plane was unstated
     - 0 dBm into the coupler, 3 dB less at each input, fails the gain row at tt and slow.
     - high
     - Port row and band file state 0 dBm at each input.
     - ``tests/test_spice.py::test_lo_drive_of_band_file_is_the_benches``
