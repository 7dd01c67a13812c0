Collector-emitter peak of the clock converter in the instants walk
==================================================================

The first walk runs of the instants bench (``signoff sim signoff/sawrex.toml instants
--corner ss_cold``, 2026-12-21, extracted bank front, balanced clocks with the operating
point held from a run of its own) gave ``vce_peak_v = 1.60279`` V against the 1.6 V of row
vce_instants. The worst pair is the collector ``cp`` and the emitter node ``pairtop`` of
the input pair of ``xcvc``, the ``cml2cmos`` that converts the divided clock, whose CMOS
output the bench leaves open. The same walk met the row at tt (1.523 V), ss (1.458 V) and
ff (1.582 V).

The bisection runs recorded in ``doc/notes/instants.rst`` gave 1.591 V at ss_cold on an
earlier extraction, with 1.95 ns runs from the default operating point. The walk runs
3.2 ns and starts from a different operating point, and no run has yet separated these,
so the cause is open. A hand run of the walk deck with that pair written out over time
failed before it started, because it ran outside signoff and found no PSP model. The
next step is that run under signoff, to see whether the peak falls in the first
nanosecond after the held start or on every cycle of the divided clock.
