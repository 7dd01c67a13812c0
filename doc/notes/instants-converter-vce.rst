Collector-emitter peak of the clock converter in the instants walk
==================================================================

The walk runs of the instants bench (``signoff sim signoff/sawrex.toml instants --corner
ss_cold``, 2026-12-21, extracted bank front, balanced clocks with the operating point held
from a run of its own) gave ``vce_peak_v = 1.60279`` V against the 1.6 V of row
vce_instants. The worst pair is the collector ``cp`` and the emitter node ``pairtop`` of
the input pair of ``xcvc``, the ``cml2cmos`` that converts the divided clock, whose CMOS
output the bench leaves open. The same walk met the row at tt (1.523 V), ss (1.458 V) and
ff (1.582 V).

A second run at ss_cold with that difference written out over time shows a peak every
0.5 ns. The first, 509.5 ps into the run, is the highest at 1.6028 V. The later ones, at
1.01, 1.51, 2.01, 2.51 and 3.01 ns, reach 1.5990, 1.5952, 1.5981, 1.5964 and 1.5964 V,
1 to 5 mV below the limit. So the row is missed in the first cycles of the divided clock
after the start, and the converter's steady peak keeps only a few millivolts of margin at
ss_cold. The bisection runs recorded in ``doc/notes/instants.rst`` gave 1.591 V at ss_cold
on an earlier extraction with 1.95 ns runs from the default operating point. No run has
separated the start from the converter itself, so the fix is open.

With the converter whose pair currents fold into the 1.2 V domain
(``doc/notes/demux-skewed-supplies.rst``), the pair's collectors sit lower and its tail
resistor drops more. The same walk at ss_cold on that converter (``signoff sim
signoff/sawrex.toml instants --corner ss_cold``, 2026-12-21, extracted bank front) gave
``vce_peak_v = 1.5294`` V, 71 mV under the limit, with a spacing error of 0.302 ps in
109 CPU s. The row is met there, so nothing more was changed for it.
