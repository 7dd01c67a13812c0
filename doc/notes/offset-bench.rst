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

Ten samples at tt (schematic, the offset bench run by hand with signoff's sample
headers, seeds 1 to 10):

=====  ===================  =================================  ==========  ======
seed   codes D0 to D3       thresholds at the inputs, mV       trimmed_mv  CPU s
=====  ===================  =================================  ==========  ======
1      -7, -8, +6, 0        +2.18, +2.91, +0.75, +1.46         2.91        343
2      +6, -4, +6, +8       +1.16, +1.31, -0.40, +0.37         1.31        391
3      +9, +9, -4, -10      +1.10, +0.65, +1.41, +0.95         1.41        355
4      -1, +6, +3, -5       +1.21, +1.37, +0.23, +2.37         2.37        518
5      +4, -6, +4, -4       +0.58, +2.13, +0.92, +1.78         2.13        418
6      -4, -5, -2, +1       +1.88, +2.72, +1.55, +0.39         2.72        438
7      refused              none                               none        81
8      -11, 0, -4, +6       +2.73, +0.05, +1.31, -0.22         2.73        386
9      -4, -8, +7, -4       +2.62, +2.80, -0.43, +1.76         2.80        354
10     +2, -5, -3, +12      +1.06, +2.37, +1.35, +0.34         2.37        353
=====  ===================  =================================  ==========  ======

Each threshold is known to about 0.3 mV, half a ramp step times the gain. The gain from
the pads to the sampler inputs over the ramp was 0.189 to 0.195. Seed 4 took the
fallback deck described below. The peaks over the whole transient were 1.434 to
1.446 V collector to emitter and 1.258 to 1.270 V across lv terminals.

In seed 7, D3 read 1 at code -16 with MUTE set, so offset_cal refused to search, as it
must, and the sample has no trimmed offset. A separate run of the same sample with MUTE
released from the start and D3 at -16 found D3's threshold at +1.3 mV, so its offset
lies at the end of the trim range (about 26 mV at the sampler input), and with MUTE set
it lies just beyond. The codes found in the other nine samples spread by 6.0 codes rms,
about 10 mV at the sampler inputs, so the range of -25.3 to +23.6 mV at tt is about 2.4
sigma, and a run of 40 data samplers will often hold one beyond it. Row offset_trimmed
is not met. The trim step (1.68 to 1.77 mV over the corners) leaves room in its row for
a unit about 6% larger, or the input pairs can be built from parallel instances.

The thresholds after trim are positive in 33 of the 36 samplers and average +1.3 mV.
The search ends at the highest code that reads 0 with MUTE set, which alone leaves 0 to 1
step (0.85 mV on average); the rest is the change from MUTE set to MUTE released and the
self-heating below.

Self-heating across trials
--------------------------

A trial lasts about 0.6 ns where offset_cal waits 32 ns and samples for 64 ns, and the
latches' self-heating has a time constant of about 5 ns, so part of one trial's decisions
carries into the next. In seed 2, D1 read 0 at code -4 in the third search trial and 1 at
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

The architecture allows 10 CPU minutes for the ten samples together. A sample that ran
to the end took 343 to 518 CPU s, and the ten took 61 CPU minutes. Most of it is the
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
pair of S0's slave. With the clocks at zero differential, the operating point took 12
instead of 32 CPU s, and the transient 4.4 instead of 10 iterations a step. The budget is
not met.
