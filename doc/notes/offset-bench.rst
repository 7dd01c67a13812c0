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
128-bit word. When the search is done, MUTE is released at the codes it found. A step of
the bench source sizes a ramp at the pads across about 6 mV either side at the sampler
inputs, 0.6 mV a decision. Each data sampler's threshold is the pad voltage between its
last 0 and its first 1, times the front-end gain fitted over the ramp. trimmed_mv is the
largest of the four magnitudes, held to 5 mV by row offset_trimmed in 10 samples.

A sample prints its stress peaks but no trimmed_mv, so that row offset_trimmed fails on
it, when a sampler reads 1 at code -16 and 0 at +15 (the trim sign), when offset_cal
refuses to search, when it does not finish, or when its trial codes and result differ
from a successive-approximation search on the answers it was given (the search rule).
A sampler that reads one value over the whole ramp makes trimmed_mv the range that the
ramp covered, a lower bound.

Results
-------

Ten samples at tt on the extracted bank front (merged netlist, ``signoff sim
signoff/sawrex.toml offset --corner tt --samples 10 -j 5``, 2026-12-21, 12 minutes of wall
time). The deck ran under KLU with the lane's shunt and tolerances (see Run time below).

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
after gmin and source stepping). The operating point at code 0 failed the same way for
seed 4 with the clocks starting at zero differential. For such a sample the bench
reloads the circuit with the clocks at their levels and nodesets on the latches that
hold (the ``offset_held.sp`` deck), which converged for seed 4 in 48 CPU s, and checks
that the eight input devices of the data masters have the same mismatch areas in both.

Run time
--------

The architecture allows 10 CPU minutes for the ten samples together. On the extracted bank
front under KLU a sample took 299 to 358 CPU s, and the ten took 54 CPU minutes, so the
budget is missed by a factor of five (``signoff/pending``, row offset-cpu). Under the
default solver a sample on the schematic bank that ran to the end took 359 to 721 CPU s,
and the ten took 83 CPU minutes (61
before the input and regeneration pairs were doubled, with fewer simulations beside them). Most of it is the
transient of about 12 ns of the front end, the bank and its loads, at about 25 CPU s a
nanosecond. Runs at tt, one sample each (hand runs):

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
extracted bank ran under KLU. With the clocks at zero differential, the operating point took 12
instead of 32 CPU s, and the transient 4.4 instead of 10 iterations a step. The budget is
not met.
