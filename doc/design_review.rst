Design review
=============

The plan of the slice was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below is a case that fails on the plan as first written, worked by hand. The plan was fixed for each, and no limit was eased. The last column names the run that covers the finding, or the row of ``signoff/pending`` that says its part is not built yet.

Figures named ``lane.*`` are printed by the lane bench (``bench/lane.py``) at every corner it runs, and the project's own rows in ``signoff/halsum.toml`` hold them at tt, ss and ff.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With both NMOS steering gates high, the driver's shared source rose above the pad, so the sink stopped while the PMOS source still pushed 2 mA. About 1 mA entered the stage in idle (54 to 180 mV at the slicer), which the offset step trimmed in and run mode then showed as a threshold error.
     - critical
     - txdrv and echo_dac steer an NMOS sink and a PMOS source each between the pad and a dummy of its own, and idle sends both to their dummies. A second offset pass runs after the echo step, with local PRBS at the frozen weight.
     - ``lane.txdrv_idle_ua``, ``lane.txdrv_mean_ua``, ``lane.echo_dac_idle_ua``, ``lane.echo_dac_mean_ua``. The second offset pass is held by ``run_offset_high.case`` and ``run_offset_low.case``.
   * - R2
     - Sign-sign LMS with one update per word clock overshoots by the 4 to 5 word clocks of decision latency and cycles over about 10 codes, so the echo step times out or freezes 4 codes off (about 14 mV at the slicer).
     - serious
     - One update per 8 word clocks from words taken after the last change, starting at code 47, in steps of 4, 2 and 1, freezing the rounded mean of the last 8 codes, time-out 512 word clocks.
     - Logic bench on the model with the real pipeline delay: ``train_tt.case``, ``train_ss.case`` and ``train_ff.case`` hold the frozen code within one code of the model's own best, and ``doc/plots/training_tt.png`` shows w against word clocks.
   * - R3
     - At the slow corner with R_in of 66 ohm and a converter gain at the low end (about 0.83 for an inverter over a same-size shorted inverter), the signal at the slicer fell to about 135 mV and the eye to 41 to 47 mV. The residual echo had been counted once, though it closes the eye from both sides.
     - serious
     - The eye budget is rebuilt at the slow corner with low-end gains and twice the residual echo. The balanced converter gives a differential gain of about 1.4.
     - ``lane.fe_rin_ohm``, ``lane.fe_zt_ohm``, ``lane.s2d_gain`` at every corner the lane runs, and the row ``eye_height`` at the slow corner.
   * - R4
     - With the echo removed only in the difference of the converter outputs, the side fed by the stage carried 630 mV into a follower whose range at the slow corner is about 0.35 to 0.40 V, so bits where signal and echo add were clipped.
     - serious
     - The echo is subtracted inside the converter. Inverters A (stage) and B (copy, carrying the echo inverted) sum into one node over a shorted inverter, so each follower carries only the received signal.
     - ``lane.fvf_p_swing_mv``, ``lane.fvf_n_swing_mv``, ``lane.fvf_gain_error_pct``, with both drivers active.
   * - R5
     - The quarter-scale copy drove a converter inverter as large as the stage's, so its output time constant was 1.4 to 1.7 times the stage's, leaving 13 to 31 mV at the slicer 0.25 to 0.45 UI after a local edge. The copy's input also lacked the line that shares the echo current at the pad.
     - serious
     - The stage output carries three dummy converter-input gates, so stage and copy see one load per unit of drive, and the copy's input has a quarter-scale pad side (200 ohm to a shorted-inverter reference and a quarter of the pad and driver capacitance).
     - ``lane.echo_replica_diff_pct`` over one UI after a local edge, and the row ``echo_residual``.
   * - R6
     - The strobe copy of the front end has the converter mismatch and the trip-point offset that the data slicers trim, but no trim. At about 0.27 mV/ps, 15 to 20 mV moves the rising and falling crossings 55 to 75 ps apart, so one slicer samples near 0.77 UI at the slow corner.
     - serious
     - clk_shaper is AC-coupled into self-biased inverters. The strobe toggles continuously, so there is no baseline wander.
     - ``lane.strobe_duty_e_pct`` and ``lane.strobe_duty_o_pct`` with 30 mV injected at the strobe followers.
   * - R7
     - res_high_po rises about 19 % and the MIM capacitance 11 to 14 % at the slow corner, so an RC delay grows about 1.35 times, as much as the gates. A 0.5 UI strobe path moved to 0.71 UI, 0.06 UI from the edge of a 0.55 UI eye.
     - serious
     - strobe_delay is a phase lag of two RC sections at omega R C of about 0.55, half the sensitivity of a delay line, and the typical total is 0.47 UI, so the slow and fast corners land within 0.15 UI of the eye centre.
     - Rows ``r7_sampling_point`` (``lane.sample_point_ui``, strobe block bench) and ``r7_read_sample_offset`` (``lane.sample_offset_ui``, the lane's sampling edges against the middle of the read eye), and ``prbs_corners``. See D4 for the path as built.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification after the first fixes. Nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The demux divider and the 4:16 counter start on whichever strobe edge comes first after reset, so a memory sending 0x0001 can read as 0x0010 or 0x0400, differently after each reset. A PRBS checker and a bit-stream comparison lock at any rotation, so no row sees it.
     - serious
     - A 0 to 15 bit rotation after des4to16, and an alignment step after the echo step in which the memory sends a known word, tested from all 16 starting positions.
     - ``word_boundary.case``: the memory's word framing at each of its 16 positions, no read errors in about 600 run words each.
   * - S2
     - When the read strobe samples the local echo at its transitions, each changing bit reads as the old or the new bit, and with 30 ps of even and odd skew the slicers read different bits. No lag from 0 to 127 then gives read bits equal to sent bits, and training fails on that board at every retry.
     - serious
     - The lag step captures 127 read bits and takes the lag with the most agreements, and the LMS uses only bits equal to both sent neighbours. The logic bench sweeps the strobe phase over one UI.
     - ``strobe_sweep.case`` (one UI in 1/32 UI steps) and ``echo_crossing.case``.
   * - S3
     - The echo before cancellation is about 435 mV at the slicer and moves at about 1.7 mV/ps on a local edge, so 10 ps between stage and copy leaves about 17 mV during each local transition. A lane with one channel delay and one launch phase can place those transitions away from the sampling instant, and the rows pass.
     - serious
     - The lane prints the residual echo over every phase of the local UI (``lane.echo_residual_ui_mv``) next to the residual at the sampling instant, from the same run.
     - Row ``s3_echo_residual_ui`` (``lane.echo_residual_ui_mv``) at every corner, not met and listed in ``signoff/pending``, and ``make phase-sweep``. See D5.
   * - S4
     - The second offset search runs with local PRBS and a residual echo of up to 12 mV, so at a trial offset below the residual each decision follows the sent bit, and the majority of 16 decisions reflects the count of ones. The final offset can reach about 11 mV against 8 mV.
     - serious
     - The second search is done once on decisions whose sent bit is one and once on zeros, and the mean code is stored. A step lasts 12 word clocks, so each offset step takes 147 word clocks against its 160 (T2).
     - ``residual_high.case`` and ``residual_low.case`` (±11 mV of residual echo, trims within one LSB of the model's best).

Review of the first lane and of the revised calibration plan
------------------------------------------------------------

The first transistor lane (schematic, tt, ss and ff) was read as a designer reads a lane: netlists, the eye at the slicer input and the write wave at the memory, each folded on its own sampling instants. The revised plan (write strobe, calibration sequence, model) was then read against the specification by a reviewer who had no part in it. Nothing was simulated for T1 to T4 in that reading. The cases in the last column are files in ``tests/cases/logic/``, run by the logic bench (``tb/logic_bench.py``) on the real logic around the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Folding the forward wave at the memory's tap on the received DQS_W crossings put the write-data crossings 0.15, 0.27 and 0.06 UI after the strobe crossings at tt, ss and ff, where they belong 0.5 UI away. At ff the gap between the lowest one and the highest zero at the memory's sampling instants was about 3 mV. DQ passed mux4, predrv and txdrv, DQS_W only predrv and txdrv.
     - serious
     - DQS_W passes ``strobe_mux``, a copy of mux4's selection gates and output buffer sending 1010 from two half-rate phases, then predrv and txdrv, and its predrv carries a copy of echo_dac at code zero as load. It is launched half a UI after the data.
     - Rows ``write_sample_offset`` (within 0.15 UI) and ``write_eye_height`` at tt, ss and ff, from ``lane.write_sample_offset_ui`` and ``lane.write_eye_height_mv``.
   * - L2
     - The read and write sampling offsets were taken against the phase of greatest eye height, which on a flat-topped eye can sit anywhere across the opening: 0.03 UI for the write strobe at tt where the crossings gave 0.35, and -0.31 UI for the read strobe at ff where they gave -0.13.
     - serious
     - Every sampling offset is measured from the middle of the eye's open region (``measure.sampling_offset``).
     - ``tests/test_measure.py``: a lopsided eye whose peak lies 0.2 UI from the middle, early and late strobes, a factor of 2, a closed eye and garbled input.
   * - L3
     - One slicer mismatch sample trimmed to 14.2 mV against 8 mV, stopping at code -1 beside the trim DAC's sign-bit step, with one decision a step.
     - serious
     - The offset at every code of that sample showed a sign-bit step of 15.2 mV against a mean step of 4 mV, because the trim DAC's 0.42/0.5 µm units ran in weak inversion with about 20 % current mismatch each. The units are now 0.84/8 µm in strong inversion (about 2 %), and the mismatch deck searches as the offset calibration does, with a majority of 16 clocked decisions a step (``doc/notes/slicer-trim-mismatch.md``).
     - Row ``slicer_offset`` on 16 mismatch samples (4.5 mV or less at tt, ss and ff, schematic).
   * - T1
     - The only trim before the echo step was made with both drivers idle. With local PRBS7 running, the run-mode mean currents of txdrv and echo_dac shift the slicer input by about 14 mV at tt and 24 mV at ff, so every decision near the optimum weight carries the offset's sign and sign-sign LMS is blind within 4 to 7 codes of it.
     - critical
     - The offset step runs with local PRBS7 at w = 47 after the lag step, on ones and on zeros apart, and again after the echo step.
     - ``run_offset_high.case`` and ``run_offset_low.case`` (±25 mV in run mode, frozen code within one of the model's best).
   * - T2
     - A decision reaches the logic about 5 word clocks after it is made, and the synchroniser can add one. Offset steps of 8 word clocks counted stale decisions, and a tie at the second step left the code 16 LSB off.
     - serious
     - A step lasts 12 word clocks and counts only words read 6 or more word clocks after the code changed (``DecisionSkip``). Each offset step has 160 word clocks.
     - ``sync_latency.case`` (ck4 phase over a whole word clock).
   * - T3
     - Both directions carried PRBS7 of one polynomial, so with the canceller off each decision is the local bit, a self-synchronising checker locks on it, and a slip that loses the trained weight in run mode passes.
     - serious
     - The write direction sends inverted PRBS7, which fails the read checker's recurrence on every bit, and the read checker starts its reference at the phase fixed by word alignment.
     - ``weight_zero_run.case`` (w forced to 0 in run mode must count errors).
   * - T4
     - S2 fails only where the slicers sample the local echo inside its crossing, a window of about 30 ps at w = 0. A strobe sweep in eighths of a UI, or a model that samples on a 1/32 UI grid, never lands there, so the exact-match lag rule passes.
     - serious
     - The model's slicers sample at any instant by linear interpolation between its 1/32 UI points.
     - ``strobe_sweep.case`` (1/32 UI steps) and ``echo_crossing.case`` (sampling in the crossing with 30 ps of even and odd skew). The planted fault ``tests/faults/lag_exact_match.patch`` leaves the lag at 0 there, and the case catches it on the lag (``doc/notes/logic-lag-exact-match.md``): the codes alone converge at a wrong lag, because PRBS7 times a shift of itself still carries a small bias of the right sign.

A large residual echo in the first offset step drives the search on ones and the search on zeros to opposite ends of the trim range with a good mean, so ``offset_range`` is raised only when the stored mean code lies at -32 or +31. An offset beyond the range and a stuck slicer put both searches at one end and raise it, and an echo beyond the replica's range reaches the echo step and raises ``echo_range`` there (``offset_range.case``, ``stuck_slicer.case``, ``echo_range.case``).

Review of the drawn front end and the corners
---------------------------------------------

These cases were found while the stage, its copy and the converter were drawn and every review row was taken to ss and ff. Each was shown by a run, named in the note beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drawn stage gave R_in of 37.5 ohm at ff against 38, though its schematic gave 39.0. Magic writes no source and drain resistance for the drawn devices, where the schematic symbol carries nrd and nrs of 0.29/W, so the drawn inverters have about 3 % more gain (``doc/notes/layout-stage-input-resistance.md``).
     - serious
     - The R_F unit is 2.6 µm long (from 2.35), so the drawn stage gives 48.7, 64.1 and 38.4 ohm at tt, ss and ff.
     - Row ``input_resistance`` of ``signoff/tia.toml`` on the extracted stage at tt, ss and ff, and ``r3_input_resistance``.
   * - D2
     - At ff the copy's step differed from the echo's by 3.04 % against 2.8 %. The copy's 25 fF input capacitor stood for a quarter of the driver's capacitance, which echo_dac's own output already puts there, so the copy lagged the stage by 2.7 ps at tt, and the reference's 1/g_m moved the weight apart at ss and ff (``doc/notes/frontend-copy-pad-side.md``).
     - serious
     - No capacitor at the copy's input, a 10-unit reference with an 11-unit driver and 62 ohm of RS. The front-end deck now loads both inputs with idle drivers, as in the slice.
     - ``r5_replica_step`` at tt, ss and ff (0.50, 2.65 and 2.28 % on the extracted blocks).
   * - D3
     - echo_dac's run-mode mean was -32.6 µA at ff against ±25 µA. Its narrow bit sub-units were mirrored from wide bias units, and the kit's width offset per corner moves a 0.485 µm device about ten times as much as a 4 µm one, so the sink ran 12 % above the source (``doc/notes/tx-echo-dac-mean.md``).
     - serious
     - The sink's gates take a local line set by a diode of four sink sub-units fed by four source sub-units, so sink and source carry the same current per bit at every corner.
     - ``r1_echo_dac_mean`` at tt, ss and ff (-4.5, -3.5 and -6.8 µA).
   * - D4
     - The strobe path put cke 0.19 UI after the eye centre at ss. Every gate delay grows by about a third at ss, and the clock tree alone spread 0.17 UI from ss to ff, so no fixed delay fitted both corners (``doc/notes/strobe-sampling-point.md``).
     - serious
     - clkbuf is two stages (about 110 ps at tt), and strobe_delay is one RC section per side into an NMOS capacitor, which moves less than a MIM at the cap-high corner. The path spreads 0.18 UI from ss to ff.
     - ``r7_sampling_point`` and ``r7_read_sample_offset`` at tt, ss and ff, and the duty rows ``r6_*``.
   * - D5
     - The residual echo over the whole local UI was 16.1, 16.4 and 12.4 mV at tt, ss and ff, so a read phase that puts local edges at the sampling instant misses 12 mV. Fed with exactly a quarter of txdrv's pad current, the copy follows the stage within 1 ps. echo_dac's replica crosses 4.4 ps after txdrv's current on a rising edge and 9.8 ps before it on a falling one, because predrv's pairs cross near mid-rail, where every switch of both drivers breaks before it makes, and echo_dac takes the other pair's gates to invert the data (``doc/notes/frontend-replica-edge-timing.md``).
     - serious
     - Not fixed. The copy's input capacitor was removed (D2), which took the receiver's own lag out. Lowering predrv's crossings to about 0.7 V matched the two drivers' pulse widths within 2 ps at every corner, but the lane's residual over the UI rose to 19.2, 17.3 and 19.8 mV, because the receiver adds an edge error of its own and echo and replica also differ by a delay, so predrv keeps its sizes (``doc/notes/tx-predrv-pulse-width.md``).
     - Row ``s3_echo_residual_ui`` at tt, ss and ff (16.8, 12.4 and 21.3 mV on the extracted blocks), listed in ``signoff/pending``, and ``make phase-sweep``.
   * - D6
     - Magic writes every finger of a drawn device as a device of its own, 90 in the stage against 5 in its schematic, so the front-end deck ran several times longer and CI would pass 30 minutes.
     - moderate
     - ``bench/reduce_extracted.py`` merges devices in parallel into one instance with m and mult, keeping every capacitor and the sum of the junction areas, and ``signoff/halsum.toml`` simulates that netlist.
     - ``tests/test_reduce_extracted.py`` (swapped drain and source, devices that differ, garbled lines, a missing netlist).
   * - D7
     - At the crossing of ss devices and -40 °C (1.71 V), the first crossed run put the read strobe 0.41 UI late, and the lane there made 15 read errors in 142 bits. At 1.71 V the ss devices are slower cold than hot, so the locked ss corner is not the latest strobe.
     - serious
     - Not fixed. The shorter strobe path of D4 holds every short bench at ss_cold, with cke 0.15 UI late on the strobe block bench, but the lane there still samples 0.42 UI late and makes 26 read errors in 142 bits (commit 9d522ca), and the copy's step differs from the echo's by 6.1 %. The lane and the block bench disagree by 0.27 UI there, which is not yet explained.
     - ``make crossed`` (outside CI), recorded in the datasheet under Crossed corners, and ``crossed_ss_cold`` in ``signoff/pending``.

Review of the landed slice and of the revised plan
--------------------------------------------------

The landed slice (drawn front end, logic and model) was read as a designer reads it, with the lanes at tt, ss and ff checked against a bit comparison written apart from the project's code, and the RTL read as the stock flow sees it. The plan was then revised for trained read centring and the byte lane, and the revision was read again by a reviewer who had no part in it. D8 to D14 and C1 to C7 are those findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D8
     - At ss devices, 1.71 V and -40 °C the strobe block bench folded its data crossings into 0 to 1 UI before averaging them. Three landed near 0.97 and seven near 0.03, so it printed a sampling point of +0.148 UI where the crossings lie near +0.45 UI and the lane made 26 read errors.
     - serious
     - The strobe deck prints its cke edges and data crossings, and ``measure.sampling_point`` folds them around the eye's own middle with a circular mean (``measure.circular_mean``). ``measure.sampling_offset`` uses the same mean.
     - ``tests/test_measure.py`` (crossings straddling the fold, the same set moved by one UI and by half a UI, early and late, garbled input) and ``tests/test_lane.py``. The lane prints the block bench's point at the trained deskew code (``lane.sample_point_ui``) beside its own (``lane.sample_offset_ui``).
   * - D9
     - The gate-dominated strobe path takes 0.39 UI at ff devices with res and cap high and 0.91 UI at ss devices, 1.71 V and -40 °C, a spread of 0.5 UI against a window of ±0.15 UI, so no fixed delay holds the stated range.
     - critical
     - A per-bit deskew cell between clk_shaper and clkbuf, and a read-centring step in the logic after the idle offset step, with the local driver idle and the memory sending PRBS7.
     - The deskew rows ``deskew_monotonic``, ``deskew_range``, ``deskew_step``, ``deskew_rise_fall`` and ``deskew_power`` at tt, ss and ff (rise against fall is not met and stands in ``signoff/pending``), the logic bench's ``strobe_sweep.case``, ``deskew_ends_ss.case``, ``deskew_ends_ff.case`` and ``skew_beyond_range.case``, and the lane at tt, ss and ff on the trained code. The crossings' own configuration is not built yet (``crossed_ss_cold`` in ``signoff/pending``).
   * - D10
     - The read FIFO was never re-primed after the read strobe paused: a pause of 10 or 11 ck4 periods left each read within 3 ns of the write of the same slot, so 16 bits were sampled while they changed.
     - serious
     - The read side restarts a fixed distance behind the synchronised write pointer at every start and whenever that pointer stops advancing for two word clocks.
     - ``tb/unit/fifo_tb.sv`` (pauses of 1 to 16 ck4 periods at several ck4 phases) and the centring cases of the logic bench.
   * - D11
     - With reset released before ck4 ran, training ended with offset_range and both trims at +31, the signature of a stuck slicer, and a strobe that stopped during word alignment could leave status done with no errors counted.
     - moderate
     - The bias wait also waits for the FIFO's write pointer to advance (time-out 128), a stall during training ends it with cal_fail and the step named, and the reading flag drops on a stall.
     - ``strobe_absent.case`` and ``strobe_stops.case`` (the strobe stopping in each step from the idle offset to word alignment).
   * - D12
     - With one bit wrong in the last known word the read checker started on that word, one word off, and counted 1,619 errors in 201 words.
     - moderate
     - The checker starts at the first aligned word within 2 bits of the PRBS's first word.
     - ``tb/unit/prbs_tb.sv``: an error in the last known word, and one in the first PRBS word.
   * - D13
     - The line's DC level is the stage's trip point, not V_TT, so at ff the lowest one at the memory's sampling instants lay 0.7 mV above V_TT and the highest zero 37.4 mV below it. write_eye_height passes while a memory receiver that decides at V_TT has no margin, and the trims spend up to 19 of their 31 codes on the same DC shift.
     - serious
     - Not fixed yet.
     - ``d13_line_at_vtt`` in ``signoff/pending``.
   * - D14
     - The model's timing margin was the width of its 1e-12 bathtub around its best phase, not the margin around the trained sampling instant, so it printed 0.77 UI where the lane sampled 0.42 UI late.
     - serious
     - Not fixed yet.
     - ``d14_margin_at_sampling_instant`` in ``signoff/pending``.
   * - C1
     - With the local driver idle the ss budget leaves about 57 mV of eye either side of the threshold, so an untrimmed offset above that makes every deskew code fail and centring ends in skew_range.
     - serious
     - An idle offset step (both ends idle, successive approximation on all decisions) runs before centring.
     - ``idle_offset_ss.case`` (70 mV on one slicer at ss).
   * - C2
     - 700 word clocks for 64 codes left too few for the decision pipeline, and a code change could cut one strobe cycle into a runt that made ck4 jump.
     - serious
     - Glitch-free code changes in the deskew cell, decisions tagged with the code in force when they were made, two words discarded after a change, 10 word clocks a code.
     - Row ``deskew_glitch`` (one-code steps on a running strobe at tt, ss and ff) and ``tb/unit/centre_tb.sv`` (tag latency and discarded words). Jumps over many codes are not protected yet (``deskew_jumps`` in ``signoff/pending``).
   * - C3
     - The calibration time had no definition that the logic could mark.
     - serious
     - The logic counts the word clocks of the idle offset, lag, offset, echo and second offset steps (``cal_word_clocks``), and the whole bring-up beside it (``training_word_clocks``).
     - Rows ``cal_time`` and ``training_time`` (2,000 word clocks), and ``calibration_count.case`` (the count against the step durations).
   * - C4
     - Two bits of a byte can centre on eyes whole bits apart, so per-bit word alignment can leave them a word apart and rdata mixes two memory words while every checker counts no errors.
     - serious
     - A byte-alignment step after word alignment delays the early bits by 0 to 2 words.
     - ``tests/cases/byte/words_apart.case`` and ``early_bit.case`` (every bit delivers the first PRBS word in the same word clock), and the row ``byte_training`` on the model at tt, ss and ff.
   * - C5
     - The skew_range floor was stated in UI, which the logic cannot see.
     - moderate
     - The floor is 4 codes.
     - ``tb/unit/centre_tb.sv``: runs of 3 and 5 codes take the 5, a run of 3 alone raises skew_range, a run of 4 alone is taken.
   * - C6
     - 63 equal steps covering 1.9 UI at the fastest crossing leave at most 0.08 UI at the slowest only if the cell slows by at most 2.65 times.
     - moderate
     - The largest step at the slowest crossing may be 0.1 UI, which still centres within 0.05 UI.
     - Row ``deskew_step`` at tt, ss and ff. At ss devices, 1.71 V and -40 °C the step is 0.118 UI (``deskew_slowest_crossing`` in ``signoff/pending``).
   * - C7
     - A skew beyond the deskew range only centres a bit on a neighbouring eye, so a case built on it cannot fail.
     - moderate
     - The failing cases are a bit whose eye is closed or whose slicer is stuck, and a skew beyond the byte alignment's word range.
     - ``closed_eye.case`` and ``stuck_slicer.case`` (cal_fail with the step named), and the byte's ``beyond_range.case``, ``closed_eye.case`` and ``stuck_slicer.case`` (cal_fail with the bit named), run by the row ``byte_cases``.
