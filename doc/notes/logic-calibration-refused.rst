Refused flag after a successful retry
=====================================

``offset_cal`` reads every data sampler at trim codes -16 and +15 before its search, and
refuses to search unless each one reads zeros at the first and ones at the second. A
refused check sets STATUS bit 12 and the check runs again until CALIBRATE times out. The
flag used to be cleared only when calibration started, so a retry that passed left it set.
It is now cleared when a check passes.

What the runs showed
--------------------

The case ``calibration_after_a_disturbed_check`` (``tb/cases.py``, synthetic samplers with
offsets of 7.0, -10.2, 0.4 and 13.9 mV) keeps random data on the line through MUTE until
the first check is refused, 24 cycles into calibration, and then lets the line go quiet. On
the RTL of commit 952f594 (Icarus, 2026-12-21) the retry passed, the search ended on the
expected trims (-5, 6, -1, -10) and the sequencer went on to ACQUIRE, but STATUS still said
refused.

Fix and result
--------------

In ``signoff sim signoff/sawrex.toml logic`` (2026-12-21) the same case ends in ACQUIRE with
the same trims and the refused bit clear. The cases where the check never passes (a
sampler beyond the trim range, a line active through MUTE) still end in CALIBRATE_TIMEOUT
with the bit set.
