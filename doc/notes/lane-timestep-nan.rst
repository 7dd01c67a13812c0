Lane transient stopping on a NaN temperature
============================================

After the channel fix (channel-dc-shunt.rst), the clock sources of the lane deck were
changed from pulse sources to sums of four odd harmonics, as in the demux bench, to save the
time steps that pulse breakpoints cost. From then on every lane deck stopped with "Timestep
too small" a few hundred picoseconds after the clocks started, after ngspice had printed
"The temperature limiting function received NaN": the self-heating node of an npn13G2 had
turned NaN. The device that ngspice names moved from run to run (xbias.xq1, xctle1.xq2,
xctle2.xq1, latches in the sampler bank and the phase decision), and so did the time:
2.38 to 2.72 ns at tt and ss, 3.90 ns at ff, 11.2 ns at ss_cold.

At tt, full-length decks with harmonic clocks stopped with KLU and with the default solver,
with the old and the new channel, with 10, 8, 6 and 5 ps maximum steps, gear integration,
trtol 5 and 10, reltol 1e-4 (at 7.97 ns), 1 pF on IREF, and with self-heating switched off in
the input-neutralising dummies. Decks cut to 2.5 to 4.5 ns often passed the same instant, so
short cuts are no test of this. The node voltages up to the stop show no ringing of vbh,
vgn, vcm or IREF (under 5 mV).

Cause, as far as the runs show: the harmonic clock sources. With pulse clocks and otherwise
the same deck, the tt lane ran to the end with the corrected channel and the default solver
(0 errors in 144 bits). The 28 GHz harmonic has a period of 3.6 maximum steps, and the
clock edges that the latches see are then resolved by error control alone.

Fix: the lane deck is back on pulse clocks through 50 ohm with 20 ps edges.

Still open: at ss the lane deck with pulse clocks and the leaky channel stopped in the same
way at 2.41 ns, and the full phase-decision bench, which has always used pulse clocks and a
4 ps maximum step, stops at ss in one of its margin trials at 0.31 ns. signoff/pending lists
what this leaves unmeasured.
