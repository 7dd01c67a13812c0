CDR filter gain with calls down
===============================

``cdr_filter`` scales the call balance s of each 125 MHz cycle by its power-of-two
gains as ``(s << 16) >>> shift``, and a shift of 15 turns a path off. The first version
wrote the off case as ``(shift == 15) ? '0 : ((s << 16) >>> shift)``.

The unit case ``filter_gains_known_answer`` (``tb/cases.py``, Icarus, synthetic calls)
held Kp at 2^-5 with the frequency path off. With every call up the code rose by exactly
one a cycle, as it should. With every call down it rose by 15 a cycle instead of falling
by one. A code step of +15 is -1 code taken as a 20-bit pattern and zero-extended, which
is what a logical right shift of the 25-bit product gives.

The unsized ``'0`` in the conditional is unsigned, and one unsigned operand makes the
whole expression unsigned, so ``>>>`` shifted in zeros. Both terms now use ``25'sd0`` and
every operand of the expression stays signed. The same case now gives one code a cycle
down, and the frequency register moves by exactly +128 and -128 of its 2^-12 LSB a
cycle at Ki 2^-10 with the calls all up and all down.
