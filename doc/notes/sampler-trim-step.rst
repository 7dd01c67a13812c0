Trim step larger than the track-mode estimate
=============================================

The trim cells were first sized at 11 uA a unit from a DC sweep of samp_master held in
track mode, which gave 1.7 mV a step. A hand run of benches/sampler.sp at tt (schematic)
then found decision thresholds from -50 to +46 mV, with a worst step of 4.1 mV against
1.5 mV.

The trim current keeps flowing while the master regenerates, so it also moves the
latch's metastable point during hold. At the larger codes the input pair is pushed out of
its linear range as well. The threshold therefore moves about 1.7 times as far as the
track-mode sweep predicts, and you cannot size the trim from a DC sweep.

The unit was cut to 5.6 uA by sharing the reference among eighteen units instead of nine.
The steps still grow by about 15% from the middle of the range to its ends, which leaves
little room on either side. The sampler testbench (schematic) now prints:

========  ===========  ===========  ==============  ==============
corner    trim_min_mv  trim_max_mv  trim_step_mv    trim_zero_mv
========  ===========  ===========  ==============  ==============
tt        -25.5        23.8         1.74            -0.04
ss        -26.2        24.5         1.76            -0.01
ss_cold   -26.6        24.9         1.85            -0.01
========  ===========  ===========  ==============  ==============

The input and regeneration pairs are now two instances a side, which lowered the step to
about 1.19 mV at 5.6 uA. The unit is now 7.7 uA, thirteen units on the reference (see the
note on the offset spread).
