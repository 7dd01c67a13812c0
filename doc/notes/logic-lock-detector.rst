Lock detector on a dead line
============================

``cdr_filter`` reports lock after four windows of 64 cycles of 125 MHz in a row, and the
sequencer then leaves ACQUIRE for CHECK. A window used to count as quiet when its call
balance stayed within 96. It now must also carry the pattern in at least 48 of its 64
words, and a window with fewer than 8 such words sets the filter's no-signal flag. When
ACQUIRE times out with that flag set, the sequencer ends in FAIL with status NO_SIGNAL
(5) instead of ACQUIRE_TIMEOUT (3). STATUS bit 14 holds the flag until the next START.

A word carries the pattern when ``prbs`` finds it follows PRBS7 or PRBS31, whichever the
checker is set for. At most 16 of its 128 self-synchronising predictions may fail, or at
most 16 may hold (the pattern inverted), and the word must hold at least 16 transitions.
Random bits pass with a chance of about 1e-18 a word. The transition count is needed
because a stuck line, or an idle line whose samplers sit off their crossing and read
mostly one level, follows both recurrences.

What the runs showed
--------------------

The cases below were first run on the RTL of commit 952f594, in Icarus, on 2026-12-21.

* ``idle_line_reports_no_signal`` (``tb/cases.py``). The synthetic samplers of
  ``tb/synthetic.py`` read their offsets, trims and 1.248 mV rms of noise (the model's
  1 mV rms at the pads through the typical front end, seed 21), and the calls are random.
  The filter reported lock after 256 cycles, the shortest possible, and the sequencer went
  on to CHECK.
* The loop case ``idle_line`` of the logic bench, on the typical link of the model with
  the pattern ``idle`` (seed 21). ACQUIRE began at CLK250 cycle 330 and the filter reported
  lock at cycle 842, again after the shortest four windows. The checker then counted
  201856 errors in 201856 bits, so the lane would have ended in CHECK_TIMEOUT, which
  blames the checker for a missing signal.

The call balance alone can't tell noise from lock, because random calls and a locked loop
both keep a window's sum small (a locked loop keeps it within 52, see
``logic-false-lock.rst``). The old rule never looked at the data.

Fix and result
--------------

With the rule above, ``signoff sim signoff/sawrex.toml logic`` (2026-12-21, RTL in Icarus
on the model and on synthetic samplers) ran 40 cases with no failure in 89.4 CPU s. Both
idle-line cases end in FAIL NO_SIGNAL on their ACQUIRE time-out and the filter never
reports lock. The lines stuck at zero and at one now end the same way, where they used to
reach CHECK on the toggled calls and end in CHECK_TIMEOUT. A PRBS31 line against the
PRBS7 checker still locks the filter and ends in CHECK_TIMEOUT, because the line does
carry a pattern. The bring-up, tracking and PRBS31 cases reach READY as before, with the
same frequency and phase figures.
