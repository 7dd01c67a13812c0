Offset bench
============

The offset bench (``benches/offset.py``, bench ``offset``) holds one mismatch sample of
rx_term, ctle1, ctle2 and the sampler bank in one ngspice process, with the bank loaded
by its next stages as in rx_cml: the phase decision on the second clock buffers of pairs
2 and 3, and the 1:2 demuxes of D2 and D3 on the divider. Four 4 GHz clock pairs drive
the bank through 50 ohm, and the bench transmitter drives the pads through 50 ohm a side
and the board's 100 nF. BOOST is 4; the boost capacitors are open at DC.

offset_cal (``rtl/offset_cal.sv``) runs in Icarus through cocotb with MUTE set and the
line silent. Each time it changes its trial codes, the transient is paused, the codes
reach the trim bits with a 100 ps edge, and one decision of each data sampler 250 ps
later answers the trial. ngspice's devices are silent, so every one of the 256 samples
that offset_cal counts would read that same value, and the bench repeats it over the
128-bit word. When the search is done, MUTE is released at the codes it found, and the
pads go at once to the low end of a ramp of 78 mV a side of the bench source, about 6 mV
either side at the sampler inputs, 0.6 mV a decision. Each data sampler's threshold is
the pad voltage between its last 0 and its first 1, times the front-end gain fitted over
the ramp. trimmed_mv is the largest of the four magnitudes, held to 5 mV by row
offset_trimmed in 10 samples.

The clock pairs start at their levels, and the operating point takes nodesets from a run
of the bias block alone (vbh, vgn, vcm and the pads) and on the latches that hold with the
clocks at those levels. The bench prints its CPU time (cpu_s) and logs the ngspice CPU
time at the operating point, after every trial, at MUTE release and after the ramp, with
the iterations and time points of ngspice's rusage at the end.

A sample prints its stress peaks but no trimmed_mv, so that row offset_trimmed fails on
it, when a sampler reads 1 at code -16 and 0 at +15 (the trim sign), when offset_cal
refuses to search, when it does not finish, or when its trial codes and result differ
from a successive-approximation search on the answers it was given (the search rule).
A sampler that reads one value over the whole ramp makes trimmed_mv the range that the
ramp covered, a lower bound.

Results
-------

Ten samples at tt on the extracted bank front (merged netlist, ``signoff sim
signoff/sawrex.toml offset --corner tt --samples 10 -j 2``, 2026-12-21, 08:48 to 09:04
UTC), with the held start, the 10 ps maximum step and the ramp without a gain step (see
Run time below):

=====  ===================  =================================  ==========  ======  ==========
seed   codes D0 to D3       thresholds at the inputs, mV       trimmed_mv  CPU s   transient
                                                                                   iterations
=====  ===================  =================================  ==========  ======  ==========
1      -1, -3, -3, +4       +1.69, -1.27, +0.12, -1.57         1.69        154     15946
2      +5, +5, 0, +6        -0.80, -0.04, +0.12, +1.52         1.52        174     18277
3      -1, -3, -1, -3       +0.76, -0.99, +0.44, +1.24         1.24        201     16833
4      +5, +1, +5, +6       -1.45, -0.67, -0.51, -0.36         1.45        210     18304
5      +1, -3, -3, +2       +0.43, -0.04, +0.12, +0.90         0.90        190     18100
6      -2, +2, -2, -3       +0.43, -0.66, +0.75, -0.35         0.75        195     18137
7      +1, -3, -3, +4       +0.44, +0.59, -0.51, -1.59         1.59        171     17965
8      -2, -3, -6, +2       -0.19, +1.20, -0.50, +0.27         1.20        165     17083
9      +2, -2, -1, +4       +1.05, +1.21, +0.12, -0.96         1.21        174     17937
10     +5, +2, 0, +1        +0.42, +0.58, +0.73, +0.27         0.73        164     17167
=====  ===================  =================================  ==========  ======  ==========

Row offset_trimmed is met with 1.69 mV at worst (limit 5 mV). Every operating point
converged at the first attempt, in 18.6 to 23.5 CPU s with the first clock period. The
gain over the ramp was 0.189 to 0.195, and the ramp covered 5.86 to 6.08 mV either side
at the sampler inputs. The peaks were 1.428 to 1.450 V collector to emitter (row
vce_offset, 1.6 V) and 1.298 to 1.304 V across lv terminals (row lv_offset, 1.32 V). The
ten samples took 1798 CPU s, 30 CPU minutes. Six samples found the same codes as in the
run below. Seeds 1, 2 and 6 started balanced there and moved by one or two steps in two
samplers each, and seed 8 moved D1 by one step.

Before these changes, ten samples at tt on the extracted bank front (merged netlist,
``signoff sim signoff/sawrex.toml offset --corner tt --samples 10 -j 5``, 2026-12-21, 12
minutes of wall time). The deck ran under KLU with the lane's shunt and tolerances.

=====  ===================  =================================  ==========  =====  ======
seed   codes D0 to D3       thresholds at the inputs, mV       trimmed_mv  start  CPU s
=====  ===================  =================================  ==========  =====  ======
1      0, -5, -3, +4        -0.08, +1.68, +0.19, -1.79         1.79        bal.   312
2      +5, +5, +1, +8       -0.72, +0.06, -0.41, +0.38         0.72        bal.   302
3      -1, -3, -1, -3       +0.91, -0.93, +0.57, +1.42         1.42        held   358
4      +5, +1, +5, +6       -1.13, -0.48, -0.34, -0.21         1.13        held   337
5      +1, -3, -3, +2       +0.67, -0.71, +0.28, -0.31         0.70        bal.   308
6      -2, +2, -3, -5       +0.57, -0.60, +0.90, +1.07         1.07        bal.   299
7      +1, -3, -3, +4       -0.17, +0.11, -1.84, -1.56         1.84        held   326
8      -2, -2, -6, +2       -0.11, -0.63, -0.45, +0.42         0.63        held   336
9      +2, -2, -1, +4       +1.21, +0.72, -0.42, -0.90         1.21        held   345
10     +5, +2, 0, +1        +0.70, +0.91, +1.12, -0.33         1.12        held   341
=====  ===================  =================================  ==========  =====  ======

Row offset_trimmed is met with 1.84 mV at worst (limit 5 mV). The gain from the pads to
the sampler inputs over the ramp was 0.189 to 0.195. The start column says whether the
operating point came with the clocks at zero differential (bal.) or from the fallback deck
with the clocks held (held). The peaks over the whole transient were 1.428 to 1.451 V
collector to emitter (row vce_offset, 1.6 V) and 1.299 to 1.305 V across lv terminals (row
lv_offset, 1.32 V). The merged netlist draws other mismatch values than the schematic, so
these samples are not the schematic's draws of the same seed.

Ten samples at tt on the schematic bank, before the bank front was drawn (``signoff sim
signoff/sawrex.toml offset --samples 10 -j 2``, default solver, with the master's input and
regeneration pairs built from two instances a side):

=====  ===================  =================================  ==========  ======
seed   codes D0 to D3       thresholds at the inputs, mV       trimmed_mv  CPU s
=====  ===================  =================================  ==========  ======
1      -1, +4, +3, -3       -0.09, +1.27, +0.81, +0.96         1.27        503
2      +3, +2, -1, +1       +1.91, +0.73, +1.57, +1.07         1.91        721
3      -1, +1, -2, -2       +2.01, +0.07, +0.24, +0.42         2.01        507
4      -1, 0, +3, +4        -0.10, +0.70, +0.22, +0.38         0.70        498
5      +3, 0, -1, -3        -0.11, +0.79, +1.70, +0.43         1.70        638
6      +2, -4, +1, -1       +1.16, +0.69, +0.22, +0.37         1.16        415
7      -1, -5, -6, 0        +0.57, +0.74, +1.60, +0.40         1.60        436
8      -3, -6, -6, -9       +0.64, +1.59, +1.02, +1.98         1.98        425
9      -1, -3, -2, -2       -0.08, +0.05, +0.76, +1.47         1.47        482
10     -2, +5, 0, +1        -0.11, +0.07, +0.25, +0.42         0.42        359
=====  ===================  =================================  ==========  ======

Row offset_trimmed is met with 2.01 mV at worst. Each threshold is known to about 0.3 mV,
half a ramp step times the gain. The gain from the pads to the sampler inputs over the
ramp was 0.189 to 0.195. Seeds 2, 7 and 9 took the fallback deck described below. The
peaks over the whole transient were 1.428 to 1.445 V collector to emitter and 1.265 to
1.269 V across lv terminals.

The codes spread by 3.2 codes rms, 2.4 codes within a sample and 2.3 codes between the
sample means, and the largest is -9 of the 16 that the range allows on that side. With one
instance a side, the same bench had found 6.0 codes rms, and seed 7 refused because D3 lay
beyond code -16 (see the note on the offset spread). Note that the front end's own offset,
about 3 mV rms at ctle2's output, is now a large part of what the codes correct.

The thresholds after trim are positive in 35 of the 40 samplers and average +0.7 mV.
The search ends at the highest code that reads 0 with MUTE set, which alone leaves 0 to 1
step; the rest is the change from MUTE set to MUTE released and the self-heating below.

Self-heating across trials
--------------------------

A trial lasts about 0.6 ns where offset_cal waits 32 ns and samples for 64 ns, and the
latches' self-heating has a time constant of about 5 ns, so part of one trial's decisions
carries into the next. In seed 2 of an earlier run, D1 read 0 at code -4 in the third search trial and 1 at
the same code in the last. An earlier version of the bench failed such a run because the
result did not agree with every answer. The bench now checks the rule against the
answers in the order offset_cal saw them.

Starting each trial from its own operating point removes the carry-over, but the
operating point at +15 failed for seed 2 ("Transient op failed, timestep too small"
after gmin and source stepping), so every trial continues the one transient.

Run time
--------

The architecture allows 10 CPU minutes for the ten samples together. In the run of
08:48 UTC (Results) a sample took 154 to 210 CPU s and the ten took 30 CPU minutes, against
311 to 373 CPU s and 57 minutes in the CI run of e9efa68, so the budget is still missed by
a factor of three (``signoff/pending``, row offset-cpu). The CPU time of one deck moves by
a quarter or more with what else runs on the eight cores, so the attempts below are
compared by ngspice's transient iterations as well. Seeds 1 and 2 ran again at 09:07 UTC
(``--samples 2 -j 1``) with the same figures and iterations, in 172 and 167 CPU s.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The bench logs the ngspice CPU time at each stage and ngspice's rusage at the end. In
seed 1 of attempt 5 below, the operating point and the first clock period took 21 CPU s,
the eight trials (5.0 ns) 64 s, the ramp (5.4 ns) 63 s, and the stress probes, the table,
Icarus and Python 9 s. ngspice took 15946 transient iterations at 3801 time points, 4.2
an accepted point, and spent 98 s of its time loading the matrix, that is, evaluating the
devices of the front end, the bank and its loads.

The time points are set by the clock sources. Each PULSE pair has four corners a period
and the four pairs are 31.25 ps apart, so a breakpoint falls every 6.25 or 25 ps. After
each breakpoint ngspice restarts at a tenth of its last step (0.5 to 0.6 ps) and doubles
it, so about 11 time points fall in every 31.25 ps, 351 a nanosecond with a 10 ps maximum
step. With the 2 ps maximum step of the earlier bench, 57% of the steps were held at 2 ps.

Attempts
~~~~~~~~

Each attempt changed one thing and ran ``signoff sim signoff/sawrex.toml offset --corner
tt --samples 2 -j 1`` on the extracted bank front (2026-12-21, 07:47 to 08:48 UTC). A
change to the solver or the timing is kept when no trim code moves and no threshold
moves by more than one ramp step (0.6 mV).

======  ==============================================  ===========  ===============  ========================  ===========  ========
number  change                                          CPU s        transient        codes, seed 1 / seed 2    trimmed_mv   kept
                                                        seeds 1, 2   iterations
======  ==============================================  ===========  ===============  ========================  ===========  ========
0       none (commit 952f594)                           222, 222     7881 points      0 -5 -3 +4 / +5 +5 +1 +8  1.79, 0.72
1       clocks held, bias nodesets, no fallback deck    220, 291     28454, 28262     -1 -3 -3 +4 / +5 +5 0 +6  2.00, 1.66   yes
2       10 ps maximum step instead of 2 ps              194, 243     17381, 19938     as 1                      2.00, 1.66   yes
3       smooth clocks (tanh of a sine), 6 ps step       failed       \-               \-                        \-           no
4       as 3, with the lane's PMOS mirror for IREF      failed       \-               \-                        \-           no
5       no gain step and no MUTE settling               157, 192     15946, 18277     as 1                      1.69, 1.52   yes
6       trims settle 150 ps instead of 250 ps           161, 196     14427, 16570     -1 -4 -4 +4 / +5 +4 0 +6  1.69, 1.52   no
======  ==============================================  ===========  ===============  ========================  ===========  ========

1. In 6 of the ten CI samples the operating point with the clocks at zero differential
   failed, and the bench reloaded the circuit with the clocks held at their levels. In
   hand runs of the operating point and 20 ps of transient (seed 3), the balanced start
   failed, also with the bias nodesets and with the lane's IREF mirror added. With the
   clocks held the operating point converged in 50.1 CPU s, and with the bias nodesets
   added in 19.4 s (one thread each). With the held start and the
   bias nodesets, the operating point of every seed from 1 to 10 converged through true
   gmin stepping in 13.1 to 19.7 CPU s, so the bench now starts that way and has no
   fallback deck. Seeds 1 and 2 had started balanced in CI, and their codes moved by one
   or two steps in four of the eight samplers. The start was the only change, and a
   search answer near a threshold depends on what the latches did before (see
   Self-heating across trials). Of the six seeds held in CI, five gave the same codes
   in the ten-sample run (Results), and seed 8 moved D1 by one step.
2. The lane's 10 ps maximum step cut the iterations by 39% and 29%. No code moved, and no
   threshold by more than 0.005 mV. The peaks moved by 1 mV at most.
3. With a tanh of a sine in place of each PULSE, at the same crossings and the same
   12 V/ns crossing slope, there are no breakpoints. In hand runs of the first
   nanosecond of seed 1, 963 iterations were needed with a 6 ps maximum step against 1401
   for the PULSE clocks at 10 ps, and the trials of seed 2 took 6 instead of 12 CPU s. At
   10 ps the hand run stopped at 0.31 ns, and a bench run stopped the same way within
   the first 40 CPU s of both samples. At 6 ps both samples stopped with
   "Timestep too small" on the bias block's XQ1, at 0.72 and 7.48 ns. The cause was not
   isolated.
4. The same stop came at 1.79 and 1.94 ns with IREF fed from the lane's PMOS mirror, so
   the ideal current source is ruled out. Looser tolerances were also tried by hand:
   reltol 2e-3 lost the operating point of seed 1 on the same XQ1.
5. The gain step (540 ps) sized the ramp and carried no figure, and its gain read 0.226
   and 0.237 in seed 1 against 0.191 over the ramp, while the clock kickback at the
   sampler inputs moves them by about 0.5 mV. The ramp then covered only 4.9 to 5.1 mV. MUTE settled
   for 500 ps before the step. With MUTE released the pads now go at once to the low end
   of a fixed ramp of 78 mV a side, which covered 5.86 to 6.08 mV in every sample since,
   and the first decisions at -6 mV carry the settling. The thresholds moved by up to
   0.31 mV because the ramp's decisions fall at other pad voltages.
6. With 150 ps for the trims to settle, a trial lasts 0.5 instead of 0.625 ns, but three
   trimmed codes moved by one step, and the thresholds of those samplers by 1.2 to 1.9 mV,
   so the trims need the 250 ps.

Earlier runs
~~~~~~~~~~~~

Under the default solver a sample on the schematic bank that ran to the end took 359 to
721 CPU s, and the ten took 83 CPU minutes (61 before the input and regeneration pairs
were doubled, with fewer simulations beside them). Runs at tt, one sample each (hand
runs):

=========================================================================  ===========
bench                                                                      CPU s
=========================================================================  ===========
two decisions a trial, 0.5 mV ramp steps, nodesets on the holding latches  480
the same with KLU                                                          stopped
one decision a trial, 0.6 mV ramp steps, shorter gain step                 349
clocks at zero differential for the operating point, no nodesets           320
a fresh operating point for every trial                                    failed
=========================================================================  ===========

KLU stopped the first transient at 5 fs with "Timestep too small" on the regeneration
pair of S0's slave. That run had neither a shunt nor the looser tolerances. With the lane's
settings (a 10 Mohm shunt on every node, vntol 10 uV and abstol 0.1 nA) every sample of the
extracted bank ran under KLU.
