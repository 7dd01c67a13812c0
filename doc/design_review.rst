Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner with real loads: headroom and range, start-up of the benches, the logic's sequences and the CPU
time of the longest run. Each finding below was shown on a failing case, and the plan was changed before
design work began. The last column names the run that covers the finding. Where that run belongs to a
part that is not built yet, the column says so, and the part stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The operating point took the PRBS source at its first level, so the 100 nF coupling
       capacitors held +400 mV a side for the whole run and the eye closed at every corner.
     - Blocks the lane
     - The bench transmitter sits at 0 V differential for the operating point and starts the
       pattern one UI later.
     - Lane bench: ``lane.pad_dc_mv`` over one PRBS7 period, project row ``pad_dc`` (at most
       10 mV); rows ``prbs_tt`` and ``prbs``.
   * - R2
     - With the ÷2 on pair 2 and 25 latch clocks on its output, the CML 1:2 capture landed
       after the realigned D0 and D1 had changed, so group n+1's first bits were stored with
       group n's last.
     - Blocks the lane
     - The ÷2 runs on pair 0 with its own clock buffer and an output buffer for its fan-out.
       Data are captured at 250 ps + t_div and calls at 500 ps + t_div.
     - Phase-decision bench (setup and hold of every CML capture in the decision, at least
       30 ps, rows ``capture_setup`` and ``capture_hold``) and demux bench (the 1:2 captures);
       rows ``prbs``.
   * - R3
     - A 190 UI lane deck leaves about 118 bits after the channel, the receiver latency and
       32 settling bits, under the 127 that row ``prbs_bits`` needs.
     - Breaks ``prbs_bits``
     - The lane deck runs 232 UI, and its settling window starts after the channel delay and
       the receiver latency.
     - Row ``prbs_bits`` at every corner.
   * - R4
     - Realign latches, comparators and toggle on the S3 and S7 buffers delayed those
       instants by about 4.5 ps at tt, and an instants bench without those loads would pass.
     - Breaks ``instant_spacing``
     - A second buffer on each pair drives the other clocks, every second buffer with the same
       load (dummies where a pair has fewer).
     - Instants bench with all twelve buffers and every clock load of the slice. Not built
       yet; row ``instant_spacing`` is pending.
   * - R5
     - With MUTE steering ctle1's tail to a tied pair, the trim cancelled the tied pair's
       offset and the signal pair's offset (about 3.7 mV sigma) came back when MUTE was
       released.
     - Breaks ``offset_trimmed``
     - MUTE shorts ctle1's inputs after the termination, calibration runs on an idle line,
       and the offset bench ramps at RXP and RXN with MUTE released.
     - Offset bench (``benches/offset.py``) with 10 mismatch samples at tt, row
       ``offset_trimmed``.
   * - R6
     - A 0.3 mA trim spans only about ±13 mV on an undegenerated 1.2 mA pair, and injected at
       the loads it moves the common mode by 70 to 100 mV.
     - Breaks the trim range
     - Every master carries a steering trim of constant total current, about 0.6 mA full
       scale.
     - Sampler bench prints the trim's range and step (``sampler.trim_min_mv``,
       ``sampler.trim_max_mv``, ``sampler.trim_step_mv``); project rows ``trim_low``,
       ``trim_high`` and ``trim_step`` at every corner.
   * - R7
     - At ss, rsil is 42% high and the HBT capacitances grow, so CTLE2's pole fell to about
       5.1 GHz with 2.4 dB more loss at 8 GHz.
     - Degrades the ss eye
     - CTLE2 and latch loads are sized for speed at ss (about 64 Ω at tt for CTLE2).
     - CTLE bench prints the response at 8 GHz; rows ``eye_height`` and ``eye_width`` at ss.
   * - R8
     - A self-synchronising PRBS checker passes an all-zero stream, so a dead lane reads
       ready.
     - A dead lane reads ready
     - An all-zero or all-one word, or a run longer than the pattern allows, is loss of lock.
     - The lane bench counts a stream that never aligns as all errors (tests of
       ``compare_bits`` with stuck and inverted streams). The logic bench's cases
       ``stuck_at_zero_reports_no_signal``, ``stuck_at_one_reports_no_signal`` and
       ``ready_lost_when_the_line_sticks``, and its loop cases ``stuck_at_zero`` and
       ``stuck_at_one``.
   * - R9
     - The CMOS first stage sampled a quarter of the way into the bit, about 60 ps of setup
       against up to 188 ps for a slow flip-flop, and no bench ran the CML to CMOS crossing.
     - Likely fails at ss
     - The CMOS first stage captures on the ÷2 edge 250 ps after the launching one, and the
       demux bench starts from cml_div2 and a cml_demux2.
     - Demux bench, rows ``demux`` and ``demux_bits`` at every corner.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Nothing compared the calls of the transistor phase decision with the rule. Swapped up
       and down branches in a decoder would walk the edge samplers into the eye centre while
       every row still passed, because the lane compared only data at a code found on the
       model.
     - The distinguishing technique could ship broken
     - The lane bench applies the rule to the transistor samples of every group and counts
       each call that differs from it in ``lane.errors``. The phase-decision bench does the
       same over a sequence that reaches every branch of the rule.
     - Lane bench (``lane.rule_errors``, part of ``lane.errors``); phase-decision bench
       (``phase.rule_errors``, project row ``phase_rule``, met at all four corners). The
       planted fault ``tests/faults/swapped_decoder.patch`` swaps the decoder's up and down
       branches, and ``phase.rule_errors`` reads 31 of 48 groups with it at every corner.
   * - S2
     - Calibration on an active line sees data through MUTE, so every successive-approximation
       decision goes the same way and the code ends near a limit without a flag. The MUTE
       switch as built measures 40 Ω at tt and 75 Ω at ss (``rl`` bench, schematic); between a
       100 Ω differential source and the 100 Ω termination it leaves 44% (tt) to 60% (ss) of
       the signal that ctle1 sees with MUTE released.
     - Breaks ``offset_trimmed`` in the field
     - Before the search, the calibration must see one-sided outputs of opposite value at the
       two end codes. Otherwise it keeps the previous trims, retries until its time-out and
       reports that calibration failed.
     - Logic bench cases ``calibration_on_active_line_fails`` and ``calibration_beyond_range_fails``
       and the loop case on an active line.
   * - S3
     - The sign of the offset trim was undefined between the sampler and the logic, so each
       side could converge in its own bench while the chip walked every trim to a limit.
     - Calibration fails on every part
     - A positive trim code adds positive differential voltage at the sampler input, so it
       gives more ones. The sampler bench shows the sign, and the offset bench must take its
       search decisions from the RTL or from vectors it produced.
     - Sampler bench (``sampler.trim_max_mv`` positive at the most positive code); the offset
       bench, which takes its decisions from offset_cal in Icarus and fails a sample whose
       sampler reads 1 at code -16 and 0 at +15; ``tests/test_logic.py``
       (``test_trim_residual_follows_the_trim_sign``).

Review of the first lane
------------------------

The first lane, as landed, was rerun on a clean clone at all four corners, its waveforms were
plotted as eyes, and short cut decks were run at ss. Each finding below was shown on a run or
worked through with the kit's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``make check`` compared the regenerated channel netlist with the committed one byte for
       byte. The vector fit was written to 9 digits, and on another host 110 lines differed by
       up to 4e-6 relative, so CI stopped before ``signoff run``.
     - Blocks every landing on another host
     - The check compares the two netlists number by number within 1e-4 relative (every other
       token equal), and the fit is written to 8 digits.
     - ``tests/test_channel.py``: every value moved by 1e-6 relative passes, one value moved by
       1% fails, a changed name or a missing line fails; ``make channel-check`` in
       ``make check``; ``.ci/run`` on a clean clone.
   * - L2
     - ctle1's input pair reached 1.71 V collector to emitter at ss_cold and 1.61 V at tt in
       PRBS7 traffic, while its operating point sat at 1.2 to 1.3 V. No bench judged the
       device limits over a transient.
     - Overstress at tt and ss_cold
     - ctle1 was re-biased with its output common mode 0.37 V below VCC
       (``doc/notes/front-ctle-stress.rst``). Every bench prints the peak VCE of every npn13G2
       and the peak difference between any two terminals of every sg13_lv device over its
       transients (``benches/stress.py``).
     - Project rows ``vce_BENCH`` (at most 1.6 V) and ``lv_BENCH`` (at most 1.32 V) for the
       lane, ctle, rl, sampler, offset, phase, demux, model and jtol benches at every corner;
       ``tests/test_stress.py``. Rows ``lv_demux`` (every corner) and ``lv_lane`` (ff) are
       unmet and pending (``doc/notes/demux-cmos-stress.rst``, ``doc/notes/lane-load-stress.rst``).
   * - L3
     - The lane and the first model used a rotator step of 2 UI/64, so a code from the logic
       would land up to 0.39 UI off.
     - Breaks the lane once the logic drives it
     - One code is UI/64 (0.977 ps) in the lane, the model and the logic; 256 codes span the
       250 ps clock period.
     - ``tests/test_lane.py`` (code 64 is one UI, code 256 one clock period, the lane's clock
       equals the model's, a higher code delays the clocks) and
       ``tests/test_model_link.py``.
   * - L4
     - CTLE2 limited at about ±280 mV at the sampler inputs, so the linear model's eye was 13
       to 18% above the transistor eye. The best boost sat at the top of the code range at
       three corners.
     - Uses most of a 20% row and degrades timing
     - The CTLE gain was lowered (DC gain -14.8 dB at tt) and the boost capacitors rescaled to
       300, 600 and 1200 fF, so the best boost lies inside the range at every corner
       (``doc/notes/front-ctle-linearity.rst``, ``doc/notes/front-boost-range.rst``).
     - Project row ``ctle_linear`` (largest PRBS7 output peak through the channel below the
       1 dB output compression point, ctle bench) and rows ``model_eye_height`` and
       ``model_eye_width`` at every corner (lane bench).
   * - L5
     - At ss the lane deck and the phase bench stopped with "Timestep too small" a few ps
       after a bench clock ramp; at tt the same happened with PRBS31. Self-heating was ruled
       out as the cause, and with a charge tolerance of 1e-15 the decks ran to the end.
     - No row could be judged at ss
     - ``chgtol=1e-15`` is set once for every deck in ``signoff/sawrex.toml`` ([spice]), and
       the command benches include the same header (``doc/notes/lane-timestep-nan.rst``).
     - Every bench runs to the end at every corner in ``signoff run``; the lane was run once
       with PRBS31 at each corner outside CI (``doc/notes/lane-prbs31.rst``).
   * - L6
     - The demux bench read one branch of one stream, and no bench captured the phase call
       through its 1:2 demux.
     - A broken stream or call capture passes
     - The demux bench compares every output of the CMOS 1:8 demux, and the lane reads the
       calls after their 1:2 demux.
     - Project rows ``demux_cml_setup``, ``demux_cml_hold``, ``demux_cmos_setup`` and
       ``demux_cmos_hold`` (at least 30 ps) and rows ``demux`` and ``demux_bits`` at every
       corner; ``lane.rule_errors`` in ``lane.errors``; ``tests/test_lane.py``
       (``test_words_give_data_in_order_and_calls_by_group``).
   * - L7
     - The window comparators captured on the pair-3 edge that also opens the realign
       latches, so their hold was only the realign and decoder delay, 22 ps at ff.
     - A race at the fast corner
     - The realign latches became master-slave flip-flops that launch on pair 2's falling edge,
       which gives the comparators a full path of hold (``doc/notes/phase-comparator-hold.rst``).
     - Row ``capture_hold`` at every corner (phase bench).
   * - L8
     - The phase bench drove the decision from ideal edges at a fixed clock-to-output delay,
       while a real slave drives 208 ohm into up to nine bases.
     - Margins not proven
     - The phase bench is driven by transistor samplers with their real fan-out, in one
       transient (``doc/notes/phase-bench-run-time.rst``).
     - Rows ``capture_setup`` and ``capture_hold`` and ``phase_rule`` from the loaded bench;
       ``tests/test_phase_check.py``.
   * - L9
     - The bench transmitter's pad was 183 fF at its bias, because the reverse-biased ESD
       diodes give 46 fF, while the model used 200 fF.
     - Optimistic bench
     - The lane bench sizes the added capacitor from an ac run of the pad at its bias and gives
       the model the same figure (``doc/notes/lane-transmitter-pad.rst``).
     - ``lane.pad_capacitance_ff`` (at least 200 fF) at every corner;
       ``tests/test_lane.py`` (pad sizing cases).
   * - L10
     - The lane deck took 595 to 899 CPU s a corner, the demux and full phase benches about
       21 CPU minutes a corner each, and ``.ci/run`` 47 minutes.
     - CI near its limit
     - The demux bench runs a short crossing deck with the whole CMOS clock path and then the
       CMOS 1:8 demux alone; the phase bench runs one transient; the lane deck runs under KLU.
     - Every bench prints ``cpu_s``; the README's run-time table. Benches still over their
       budget stand in ``signoff/pending``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The logic's flow was to be timed at 125 MHz, while widen registers DATA and VOTE on
       CLK250 every 4 ns, and the hold side had no input delays.
     - The flow rows pass on the wrong clock
     - CLK250 is a 4 ns clock with the 125 MHz domain generated from it; input delays come from
       the demux bench's DATA-after-CLK250 at ss and ff.
     - ``flow/constraint.sdc`` holds CLK250 at 4 ns, CLK125 generated from it, and DATA and
       VOTE 523.9 ps (ss, setup) and 217.9 ps (ff, hold) after CLK250, from the demux bench's
       new figures. The flow (``make flow``, outside CI) routed with 0 violations and timed
       at -0.369 ns setup and +0.071 ns hold, but its bench printed no figure; rows
       ``flow_setup_slack`` and ``flow_hold_slack`` stand in ``signoff/pending``.
   * - P2
     - A crossing bench without the CMOS clock driver captured about 220 ps early, and a
       CMOS-alone bench with separate data and clock sources judged its own phase.
     - The demux rows judge the bench
     - The demux bench first runs the crossing with the whole CMOS clock path and prints every
       capture margin, then runs the CMOS 1:8 demux alone with the delays it measured
       (``doc/notes/demux-capture-margins.rst``).
     - Rows ``demux`` and ``demux_bits`` and the four capture-margin rows at every corner;
       ``tests/test_demux.py``.
   * - P3
     - The CPU caps added to about 300 CPU minutes once the offset, jitter and fault runs
       joined, so CI could land at 60 to 80 minutes.
     - CI at risk
     - The energy figure's CMOS run is made at tt only; the offset search is a bisection in
       the logic's offset_cal; every bench prints its CPU time.
     - The README's run-time table from the CI run.
   * - P4
     - With about 5 mVrms of noise at the sampler, an idle-line check that needs all 256
       samples alike rejected a sampler that code -9 would trim to 0.8 mV.
     - Working samplers fail calibration
     - One-sided means at least 240 of 256 samples alike; an active line through MUTE still
       reads near half and is refused.
     - Logic bench case with offsets at 0.6 of the trim range and the model's noise
       (``tb/bench.py``, ``noisy_offsets``), and the active-line case; rows
       ``logic_failures`` and ``logic_reset_unknowns``.
   * - P5
     - A boost bit left open inside ctle2 moves the model and the lane together, so no model
       row moves.
     - The model-row fault cannot be caught
     - The fault is planted where the model and the lane part: BOOST[2] open in rx_cml, while
       the model picks its boost from the intact ctle2 block.
     - ``tests/faults/boost2_open.patch`` with ``fails = "spec:model_eye_height"``
       (``signoff run``, faults check).

Findings of the drawn sampler bank
----------------------------------

These came up while the sampler bank front was drawn, extracted and put back into the
benches. Each was shown on a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic's extraction of the block holds one sg13_lv device for every unit of every m
       (1648 against about 45 lines with m a master). The lane deck took 803 CPU s at tt
       instead of 386, and an offset sample no longer finished within its 30 minutes.
     - CI time, offset row unmeasured
     - Benches simulate the extraction with exactly parallel sg13_lv devices merged into one
       line with m; every npn13G2 instance stays, because only separate instances average
       the kit's area mismatch. The lane deck took 454 CPU s at tt on it.
     - ``tests/test_merge_devices.py``; signoff's LVS of the merged netlist in
       ``signoff/bank.toml``; the lane's CPU figure.
   * - D2
     - The clock inputs were estimated at 20 fF for 50 um to each of two buffers. The drawn
       block runs each pair 402 um across all eight buffers, 75.0 fF a line.
     - Wrong clock load in the schematic
     - The extraction supplies the drawn route; ``sampler_bank`` keeps a 10 fF estimate for
       the 50 um stub to the block's edge.
     - The instants bench on the extracted block; ``doc/notes/lane-extracted.rst``.
   * - D3
     - A bench that starts with each clock pair held one side on heats one transistor of the
       pair (a thermal time constant near 5 ns, longer than the run) and put S4 to S7 0.55 to
       1.5 ps early.
     - Spacing error from the bench, not the block
     - Both sides of each bench clock start at the same level; where that finds no operating
       point (the extracted slice at ss and ff) the bench says which start it used.
     - Row ``instant_spacing``; ``doc/notes/instants.rst``.
   * - D4
     - The bank's own configuration listed its slaves and the bias block as cells with no
       layout, so its rows counted as failed although met.
     - The drawn block could not pass on its own
     - The bench includes those two from ``analog/`` as its own schematic loads; the drawn
       block is the only cell of ``signoff/bank.toml``.
     - ``signoff run signoff/bank.toml``.
   * - D5
     - The offset bench's second pad waveform (the ramp) restarted at the present time ahead of
       the gain step's points, so its time points fell out of order and ngspice warned.
     - Ramp not as written
     - The waveform starts one edge before its first point, and points out of order are
       refused.
     - ``tests/test_offset.py``.
   * - D6
     - The rsil PCell draws no bends, and three 24.3 um segments in series gave 1035 ohm
       instead of 999 for the trim reference, which would cut the trim step by about 3.6%.
     - Trim step off in the extraction
     - The reference resistor is one straight 72.9 um bar up the master's left edge, the one
       part of the master off its symmetry axis.
     - LVS of the block, which compares the bar's length within 1%. The sampler bench and its
       trim rows run the schematic master, not the extraction.
   * - D7
     - On the extracted bank front no offset sample finished. Under the default solver some
       samples found no operating point, and one that did took more than 30 CPU minutes.
     - Offset rows unmeasured on the drawn bank
     - The offset deck takes the lane's solver settings: KLU, a 10 Mohm shunt on every node,
       vntol 10 uV and abstol 0.1 nA. A sample takes about 5 CPU minutes.
     - Rows ``offset_trimmed``, ``vce_offset`` and ``lv_offset`` over ten samples on the
       extracted bank; ``doc/notes/offset-bench.rst``.
   * - D8
     - The extracted netlist holds 200 nets that only capacitors reach, each tied to ground
       through 1e15 ohm by the extraction, which could have been a floating well, ring or
       shield.
     - Possible layout fault
     - None needed. Each is the body of a poly resistor, which Magic's technology for the
       kit extracts as a node of its own that no device terminal reaches. The kit's resistor
       models carry a body capacitance to vss of the same order, so nothing was tied.
     - ``doc/notes/layout-bank.rst`` (names against the PolyRes shapes of the GDS); DRC and
       LVS of ``signoff/bank.toml``.

Review of the logic, model, corners and drawn bank
--------------------------------------------------

The landed slice was read again as a whole: the changed blocks, the benches, the RTL, the
model and the sign-off files. A clean clone ran ``.ci/run``, short decks of the CMOS divider
and of the clock converter ran at skewed supplies, and a behavioural copy of the CDR filter
ran against jitter. The channel, its pulse response and the statistical eye were checked
against independent code with no fault found. Each finding below was shown on a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each supply may sit 5% either way on its own, but every corner moved both together.
       At ss and 105 °C with VCC at 2.625 V and VDD at 1.14 V, the clock converter's
       comparator input (a tap at 0.43 of a collector, following VCC) put its NMOS pair in
       triode, the converted 2 GHz clock peaked at 0.64 V in the demux bench, and the ÷8
       chain stopped.
     - The slice stops inside its operating range
     - The converter's HBT pair now feeds hv PMOS common gates that fold its currents into
       lv NMOS diodes on the 1.2 V side, with their gate level from a replica, so the
       comparator's levels no longer follow VCC (``analog/cml2cmos.sp``).
     - ``signoff/supplies.toml`` runs the demux bench in CI at skew_vcc_high (ss, 105 °C,
       2.625 and 1.14 V) and skew_vcc_low (ss, 105 °C, 2.375 and 1.26 V): every demux row
       met except ``lv_demux`` (pending, as at the locked corners). The crossed corners gain
       four skews; ``doc/notes/demux-skewed-supplies.rst`` and ``doc/notes/corners-
       crossed.rst``.
   * - T2
     - Row ``lv_demux`` named node d1 of ``cmos_div8`` as its cause, but a probe of the
       divider with its loads at ff puts tog, d2, b1n and s1, m1 and m2 of every flip-flop
       over 1.32 V as well, so a fix of d1 alone leaves the row near 1.39 V.
     - Pending reason incomplete
     - The reasons of ``lv_demux`` and ``lv_lane`` name every node over 1.32 V in a hand probe
       of the ff demux deck (434 pairs), and the fix to try: both clock phases generated once
       and matched in delay, transmission gates with equal devices, and a divider whose
       next-state nodes are always driven. The redesign waits until the whole specification
       is built, since eight attempts are recorded.
     - ``signoff/pending``; ``doc/notes/demux-cmos-stress.rst``; rows ``lv_demux`` and
       ``lv_lane`` (unmet).
   * - T3
     - Random samples through the vote rule give window sums of about 53 rms, and 76% of
       window positions give four quiet windows in a row, so the CDR's lock bit rose on a
       dead, noisy line and the sequencer ended in CHECK time-out, blaming the checker.
     - Wrong status on the commonest field fault
     - The PRBS checker flags each 128-bit word that follows the pattern in either polarity
       with at least 16 transitions, and ``cdr_filter`` counts a window as quiet only when
       48 of its 64 words pass. A window with fewer than 8 sets a no-signal flag, and an
       acquire time-out with that flag ends in STATUS 5 (no signal).
     - Logic-bench cases ``idle_line_reports_no_signal`` (synthetic samplers with the
       model's noise), ``idle_line`` (loop on the model),
       ``stuck_at_zero_reports_no_signal`` and ``stuck_at_one_reports_no_signal``; row
       ``logic_failures``; ``doc/notes/logic-lock-detector.rst``.
   * - T4
     - READY was never left: a lane that sticks at 0 or loses lock after bring-up still
       read ready and done.
     - A dead lane reads ready
     - In READY, a loss of PRBS lock or a run longer than the pattern allows sets STATUS 6
       (lost lock) and a sticky bit, and the sequencer returns to ACQUIRE with the filter's
       lock judgement restarted.
     - Logic-bench cases ``ready_lost_when_the_line_sticks``,
       ``ready_regained_after_a_long_run_in_prbs31`` and
       ``prbs7_runs_within_its_limit_keep_ready``; ``doc/notes/logic-ready-
       supervision.rst``.
   * - T5
     - ``offset_cal`` cleared its refused flag only in IDLE, so a retry that succeeded after
       a disturbed end-code check left STATUS saying refused.
     - Wrong status
     - ``offset_cal`` clears its refused flag when an end-code check passes.
     - Logic-bench case ``calibration_after_a_disturbed_check``; ``doc/notes/logic-
       calibration-refused.rst``. A write to the new status bits is refused (case
       ``new_status_bits_are_read_only``).
   * - T6
     - The loop's demux latency was a fixed estimate of two CLK250 cycles, and the jitter
       bench ran with no sampler offset at +200 ppm only.
     - Small (``jtol_10m`` has 5.7 times its limit)
     - The model and the AMI library take the latency from the demux bench's measured
       sample-to-DATA time at the corner, and the jitter bench runs with the offset bench's
       residual offsets at both signs of the frequency offset.
     - The demux bench prints the sample-to-DATA time (4.88, 5.11, 4.74 and 5.07 ns at tt,
       ss, ff and ss_cold, two CLK250 cycles at each). The model, jitter and ami benches run
       a short latency deck at their own corner, and the loop and the AMI file take its
       count. The jitter bench runs +200 and -200 ppm with the residual offsets of the
       offset bench's worst sample: 1.116 UIpp at 0.3 MHz and 0.525 UIpp from 10 MHz up in
       a hand run at ss (``doc/notes/model-latency.rst``). Rows ``jtol_300k`` and
       ``jtol_10m``.
   * - T7
     - ``.ci/run`` took 82 minutes on a clean clone against 60 at most: the ten offset samples
       7660 CPU s (eight ended at their time-out), the slice instants 3325, the lane 3255 and
       the sampler 1953, then 1920 s of planted faults, most of it the lane under
       boost2_open.
     - Blocks the remaining work from landing
     - The offset deck starts from held clocks and the bias block's levels with a 10 ps step
       and no gain step, so no sample reruns. The instants bench finds the eight instants in
       one transient, a data edge walking over the samplers in 0.75 ps steps, with the
       bisection kept as a hand-run option. The lane bench runs its independent steps side
       by side and its deck with trtol 14. The sampler bench decides fewer bracket ends. CI
       runs the small configurations beside the main one. One transient for many sampler
       decisions moved the trim thresholds by up to 0.7 mV and was left out.
     - The README's CPU table and the time of ``.ci/run`` from the CI run; rows ``sampler-cpu``, ``offset-cpu``, ``instants-cpu``, ``bench-cpu`` and ``ci-time`` in
       ``signoff/pending`` while a bench is over its budget; ``doc/notes/sampler-bench-cpu.rst``, ``offset-bench.rst``, ``instants.rst`` and ``lane-cpu-time.rst``.
   * - T8
     - The extracted bank front holds 200 nets tied to ground through 1e15 ohm each, and no
       offset sample finished on it.
     - Offset rows unmeasured on the drawn bank
     - Findings D7 and D8: each net is a poly resistor body, and the offset deck runs under
       KLU with the lane's shunt and tolerances.
     - Rows ``offset_trimmed``, ``vce_offset`` and ``lv_offset`` over ten samples on the
       extracted front; ``doc/notes/layout-bank.rst``.
