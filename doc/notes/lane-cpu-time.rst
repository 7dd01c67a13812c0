Lane deck and CI over their time budgets
========================================

The lane deck at tt is allowed 8 CPU minutes. With KLU it took 361 to 587 CPU s, depending
on how busy the machine was. Once the channel's DC shunt was removed (channel-dc-shunt.rst),
KLU found no operating point (lane-operating-point.rst), and the deck now runs on the default
solver: 540 CPU s at tt beside seven other runs, and 852 CPU s in the CI run with all eight
cores busy. At ff the deck takes 888 to 1213 CPU s and at ss_cold 722 to 907 CPU s.

A change to harmonic clock sources, which set no breakpoints, was meant to save time but made
the transient stop (lane-timestep-nan.rst) and was taken back.

The whole of ``.ci/run`` took 47 minutes on 8 cores against 30. The demux bench (107 ns at a
5 ps step, about 21 minutes a corner) and the full phase bench (one run for each trial of
eight margin searches, up to 21 minutes a corner) set that time. Both misses stand in
signoff/pending (keys ``lane-cpu`` and ``ci-time``).
