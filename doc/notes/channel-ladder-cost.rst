Channel ladder over its CPU budget
==================================

The first cut of ``channel/channel.sp`` was the RLGC ladder of the coupled
pair, with 791 cells on the card and 20 in each package trace, each cell at
most 2.5 ps long. Every line carried five parallel R-L skin stages and every
capacitance (both to ground and the coupling one) six series R-C dielectric
stages. The ladder matched the scikit-rf network to within 0.16 dB and
6.7 degrees up to 10 GHz, and its pulse peak to within 0.55 %. Its cost was the
problem. In the run of ``make_channel.py --ladder``, 15 ns of PRBS7 at 1 ps
steps took 917 CPU s in ngspice and the 6 ns pulse check took 392 CPU s. The
lane deck allows about 100 CPU s for the channel next to the receiver's one CPU
second a bit. The time goes into the ladder's 30,000 nodes and about 27,000
reactive elements, and fewer stages would miss the 0.5 dB match.

The netlist is now a vector fit. Each mode (even and odd) is split off at the
ports by controlled sources. Half of the card, with its package, is fitted as a
two-port after a lossless line of half the card delay (1.886 ns in all) is taken
out, and that delay is given back by a lossless T line between the two halves.
The same checks pass with 0.01 dB and 0.06 degrees of ac error and 0.02 % of
pulse error, and 15 ns of PRBS7 costs about 2 CPU s. You can still build and
time the ladder with ``.venv/bin/python channel/make_channel.py --ladder``,
which writes it into a run folder under ``build/channel`` and exits non-zero
on its cost.
