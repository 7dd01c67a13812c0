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

At ss the lane deck with pulse clocks and the leaky channel still stopped in the same way
at 2.41 ns, and the full phase-decision bench stopped at ss in one of its margin trials at
0.31 ns. These stops also came with pulse clocks, so the harmonic sources were not their
only cause. With selft=0 on every HBT the ss lane still stopped, so the self-heating node is
where the failure shows, not where it starts. gmin, xmu, gear, KLU, nodesets and 1 pF on
IREF only moved the stop. With a charge tolerance of 1e-15 C (``chgtol=1e-15``) the whole
ss lane ran to the end, and so did the tt lane with PRBS31, which had stopped at 2.28 ns
with the default tolerance.

The charge tolerance is now set once for every deck in ``signoff/sawrex.toml`` ([spice]),
and the command benches include the same header. Every bench ran to the end at all four
corners on the schematic with it, and the lane ran with PRBS31 at each corner
(``lane-prbs31.rst``).
