Lane deck CPU time
==================

The lane deck runs the transistor receiver for 224 UI (14.06 ns) with the bench
transmitter, the channel, four pulse clock pairs through 50 ohm and a cmos_dff on each
converter output, under KLU with gmin stepping from the bias block's levels
(lane-operating-point.rst). The deck is allowed 8 CPU minutes at tt. The whole lane bench
also runs the front end and a sampler for the model, the RTL on the model, the pad sizing
and, at tt, the CMOS demux power run.

Runs on the schematics of 2026-12-20
------------------------------------

Each figure is from one ``signoff sim signoff/sawrex.toml lane --corner C`` run with PRBS7
and the codes from the RTL, taken beside the simulations of other benches on the eight
cores. The bench figure includes the deck. The two runs that finished at 15:39 UTC shared the
cores with a third lane run and took about a quarter longer for a deck of the same size.

.. list-table::
   :header-rows: 1

   * - corner
     - run finished, UTC
     - lane deck, CPU s
     - lane bench, CPU s
   * - tt
     - 13:43
     - 350
     - 648
   * - ss
     - 13:55
     - 378
     - 727
   * - ff
     - 14:40
     - 360
     - 624
   * - ff
     - 15:39
     - 455
     - 755
   * - ss_cold
     - 14:52
     - 383
     - 621
   * - ss_cold
     - 15:39
     - 456
     - 733

The tt deck meets its budget of 480 CPU s. The PRBS31 runs took 301 to 342 CPU s a deck
(lane-prbs31.rst). A deck with the divider chain and the demux clock buffers as loads took
563 CPU s at ff (lane-load-stress.rst). The sections below record how the deck came down
from more than 480 CPU s at tt.

Where the time goes
-------------------

A hand run of the tt deck (rotator code 25 on the old 2 UI/64 scale, boost 7, the tree of
2026-12-20 morning) took 589 CPU s with ``rusage all``. The operating point took about
45 s. The transient took 545 s for 6830 accepted and 1009 rejected time points with 29305
Newton iterations: 293 s loading the devices, 176 s factoring and 47 s solving a matrix
of 10625 equations. In the CI run the same deck took 852 CPU s with all eight cores
busy, and 540 s beside seven other runs.

Every clock ramp and every transmitter edge is a breakpoint, after which ngspice drops
to first order and restarts from a tenth of the step. The four clock pairs put 16
breakpoints in each 250 ps.

Attempts
--------

Each attempt below ran the same deck at tt and changed one thing. CPU times were taken
beside other runs, so they vary by about 10% from run to run.

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - ``method=gear``
     - ran to the end in 646 CPU s (7724 points), slower; 0 errors, eye 441.5 mVppd and
       0.893 UI against 444.8 mVppd and 0.895 UI
   * - ``noopiter``
     - 575 CPU s; the operating point still took about 45 s, and the transient was
       unchanged
   * - clocks and transmitter as B sources with ``pwl(time, ...)``, which set no
       breakpoints
     - stopped with "Timestep too small" at 2.53 ns, on a clock buffer of the sampler bank
   * - clocks as sums of the odd harmonics of the 20 ps trapezoid up to the 11th, switched
       on by a smooth envelope, and transmitter edges as tanh steps of the same 10-90% time
     - stopped with "Timestep too small" at 4.15 ns (trapezoidal rule), at 2.12 ns with
       ``xmu=0.4`` and at 6.53 ns with gear, each on the bias block's xq1
   * - clock edges of UI/2, so that the ramps of neighbouring pairs share their corners,
       with the tanh transmitter
     - stopped with "Timestep too small" at 2.65 ns, on the bias block's xq1
   * - tanh transmitter edges only, pulse clocks kept
     - ran to the end in 518 CPU s (6177 points); 0 errors, eye 440.7 mVppd and 0.893 UI
   * - the ten cmos_dff loads left out, to size their share only
     - 522 CPU s for 6837 points, so the loads cost about a tenth; they stay, because the
       converters must drive their next stage

None of these set-ups came under 480 CPU s. Runs without the clock breakpoints never
reached the end, so the lane deck keeps its pulse clocks and its PWL transmitter. The
tanh transmitter saves about a tenth at tt, but it was not run at the other corners, and
with fewer clock breakpoints it stopped, so it is not used.

KLU
---

KLU factors faster but found no operating point (lane-operating-point.rst). Once IREF came
from a mirror instead of an ideal current source, the lane's operating point converged
under KLU at all four corners (20 to 43 CPU s). On one tt deck of the new front end
(PRBS31, rotator code 234, boost 4), the default solver took 532 CPU s and KLU 317 CPU s
for 5453 and 5454 accepted points, with the same figures: 0 errors in 136 bits, and an eye
of 124.36 and 124.37 mVppd, 0.7834 and 0.7838 UI. The lane deck now runs under KLU.
