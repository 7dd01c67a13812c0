Half-cycle word paths in the logic
==================================

The first runs of the OpenROAD flow (``make flow``, slow Liberty at 1.08 V and 125 C with
the 5% derate) failed setup by several nanoseconds on the data word's way into the
125 MHz domain. Static timing of the synthesised netlist with ideal clocks gave -4.71 ns
on ``pattern_checker.errors``, -4.61 ns on ``filter.locked`` and -3.58 ns on
``calibration.result``, every one of them starting at a ``widener.data_word`` register.

``widen`` writes ``data_word`` on the CLK250 edge where CLK125 falls, so that the 125 MHz
domain never reads the word on the edge that writes it. That leaves 4 ns, not 8, from the
word to the checker's and the calibration's registers. The checker counted the 128
mispredicted bits of a word and added the count to its 32-bit error counter in the same
cycle, and the path took 8.4 ns at the slow corner before placement. The lock detector of
``cdr_filter`` sat behind the same counts through ``predicted``, and the sequencer behind
``long_run``.

The calls (``vote_word``) and the CDR path are left as they were. The changes are:

* ``sawrex_logic`` copies ``data_word`` into ``held_word`` on each rising CLK125 edge, and
  the calibration reads the copy, so its counts get a whole 8 ns cycle.
* ``prbs`` registers the word it checks (the received word, or the generated one in
  loopback) and then registers each word's counts and run check. Lock, the counters,
  ``predicted`` and ``long_run`` act on a word two cycles after ``widen`` delivers it.
* ``prbs`` counts the mispredictions under both recurrences and selects the counts with
  ``select31``, instead of selecting 256 prediction bits before counting.

The runs in between showed why each step was needed. With only ``held_word`` in front of
both blocks, placement left -2.87 ns on a path from ``registers.loopback`` through the
loopback select, the count and the 32-bit sum. With the counts registered as well, the
clock tree's repair still stood at -3.8 ns on ``word_errors`` and ``other_errors``, on
paths from ``registers.loopback`` and ``registers.select31`` whose select lines fan out to
every bit of the word.

The logic bench (``make logic``) passed all its 40 cases after each change, as it did
before them.
