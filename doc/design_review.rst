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
     - Offset bench with 10 mismatch samples. Not built yet; row ``offset_trimmed`` is
       pending.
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
       Pending: the lane deck stops at ss on a NaN self-heating node before it reaches an eye.
   * - R8
     - A self-synchronising PRBS checker passes an all-zero stream, so a dead lane reads
       ready.
     - A dead lane reads ready
     - An all-zero or all-one word, or a run longer than the pattern allows, is loss of lock.
     - The lane bench counts a stream that never aligns as all errors (tests of
       ``compare_bits`` with stuck and inverted streams). The logic's checker is not built
       yet; its stuck-at cases stand in signoff/pending.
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
     - The logic's self-checking bench, with a case on an active line. Not built yet; the
       case stands in signoff/pending.
   * - S3
     - The sign of the offset trim was undefined between the sampler and the logic, so each
       side could converge in its own bench while the chip walked every trim to a limit.
     - Calibration fails on every part
     - A positive trim code adds positive differential voltage at the sampler input, so it
       gives more ones. The sampler bench shows the sign, and the offset bench must take its
       search decisions from the RTL or from vectors it produced.
     - Sampler bench (``sampler.trim_max_mv`` positive at the most positive code). The offset
       bench and the RTL are not built yet; the case stands in signoff/pending.
