Loss of lock after READY
========================

The sequencer used to stay in READY whatever the line did afterwards, so a lane that stuck
at zero after bring-up still read STATE ready and STATUS done. It now leaves READY on the
cycle when the PRBS checker loses lock or sees a run longer than the pattern allows (more
than 7 ones or 6 zeros in PRBS7, more than 31 ones or 30 zeros in PRBS31). It goes back to
ACQUIRE with status LOST_LOCK (6), sets STATUS bit 15 until the next START, and restarts
the filter's lock judgement so that ACQUIRE can't take the old lock. From there the normal
steps follow, and a line that comes back reaches READY again with status DONE while bit 15
still records the loss.

What the runs showed
--------------------

The case ``ready_lost_when_the_line_sticks`` (``tb/cases.py``, synthetic samplers) brings
PRBS7 up to READY and then sticks the line at zero. On the RTL of commit 952f594 (Icarus,
2026-12-21) STATE stayed ready for the 20 cycles that the case waits. The cause is in the
sequencer, whose READY step had no way out but START.

Fix and result
--------------

In ``signoff sim signoff/sawrex.toml logic`` (2026-12-21) the same case leaves READY one
cycle after the stuck word, reads ACQUIRE LOST_LOCK, counts the stuck word as 128 errors and
ends in FAIL NO_SIGNAL with bit 15 set. In ``ready_regained_after_a_long_run_in_prbs31``
one frame of 64 zeros in a PRBS31 stream makes READY fall after one cycle, and READY DONE
returns 294 cycles later with bit 15 set. ``prbs7_runs_within_its_limit_keep_ready`` holds
READY for 2000 cycles of PRBS7 with its own longest runs. The loop cases on the model that
reach READY now also fail if the sequencer ever reports lost lock, and none did.
