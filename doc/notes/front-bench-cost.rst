CTLE bench run time
===================

The ``ctle`` bench holds two front ends, each with its own bias block and eight
sampler masters: one driven straight at the pads, one behind ``channel/channel.sp``.
After the operating point and the ac sweep of the boost codes it runs three
transients: PRBS7 at the pads at boost 0 (8.2 ns), PRBS7 at the pads and through the
channel at boost 7 (12 ns), and the growing sine for the compression point at boost 7
(12.6 ns). A deck cannot drop a front end between analyses, so each transient carries
both, the idle one included.

The first full run at tt took 547 CPU s, and a run of the first transient alone took
176 s with the channel's front end idle against 41 s without it. The channel did not
add time steps (2605 against 2103) but doubled the Newton iterations a step
(25321 against 10836 in all). With vntol at 10 uV and abstol at 0.1 nA the same
transient took 55 s in 6700 iterations, as many as the front end alone needed.
A relative tolerance of 2e-3 saved a further sixth at ss.

At ss every operating point then still took about 15 CPU s, because the default
solver needed dynamic gmin stepping each time, and the twelve of them (the first, one
for each boost code's ac and one for each transient) made the bench take 309 CPU s. With KLU
each took 3 to 6 s, and the whole bench at ss took 180 CPU s with the same figures
(vce_peak_v 1.383 V, compression point 850.5 mV, lane output peak 237.0 mV). The
``rl`` bench uses KLU too.

CPU time of the ``ctle`` bench with all of the above (``signoff sim``, beside other
simulations):

======== =========
corner   cpu_s
======== =========
tt       135
ss       191
ff       145
ss_cold  182
======== =========
