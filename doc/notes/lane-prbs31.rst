Lane with PRBS31
================

The lane bench sends PRBS7 in CI. You can send PRBS31 instead with ``make lane
PATTERN=prbs31 CORNER=...`` or ``LANE_PATTERN=prbs31``. The RTL then trains on the model
with PRBS31 as well, and the pads' DC figure is left out, because it is defined over one
PRBS7 period.

The lane runs 224 UI, so a PRBS31 run sends the first 224 bits of the sequence from the
bench's seed. The compared window holds runs of 15, 12 and 9 zeros, against at most 7 in
PRBS7, and that is what these runs add. At 136 to 144 bits a corner they say nothing about
a low error rate.

The table gives one run a corner, all on the schematics of 2026-12-20. The tt and ss runs
were made with ``benches/lane.py`` by hand under the header and netlist that signoff wrote
for the corner, and the ff and ss_cold runs with ``LANE_PATTERN=prbs31 signoff sim
signoff/sawrex.toml lane --corner C`` in a copy of the tree, so their output stayed apart
from the PRBS7 runs. The model and the RTL chose the codes in every run. The eye is taken
at the sampler inputs.

.. list-table::
   :header-rows: 1

   * - corner
     - errors / bits
     - eye, mVppd / UI
     - boost / rotator code / trims
     - model error, height / width, %
     - deck / bench CPU, s
   * - tt
     - 0 / 136
     - 124.4 / 0.784
     - 4 / 234 / 0 0 0 -1
     - 2.7 / 1.1
     - 301 / 574
   * - ss
     - 0 / 144
     - 103.1 / 0.866
     - 1 / 239 / -1 0 -1 0
     - 17.4 / 0.4
     - 342 / 674
   * - ff
     - 0 / 136
     - 108.3 / 0.843
     - 4 / 231 / 0 0 0 -1
     - 6.4 / 1.1
     - 321 / 587
   * - ss_cold
     - 0 / 144
     - 106.0 / 0.804
     - 2 / 235 / -1 0 0 -1
     - 12.9 / 1.3
     - 334 / 577

Every corner chose the same codes as the PRBS7 run made beside it (lane-cpu-time.rst lists
those runs, up to 14:52). The eye is 1 to 8 mV lower than with PRBS7, most at ss (103.1
against 110.8 mVppd), where the model's height error also grows from 9.3% to 17.4%. Every
phase call after the 1:2 demux followed the vote rule (40 groups a corner). The stress
peaks match the PRBS7 runs, so at ff the load flip-flops reach 1.367 V as they do there
(lane-load-stress.rst).

The runs were made between 13:30 and 14:55 UTC, before the later change to
``samp_master``.
