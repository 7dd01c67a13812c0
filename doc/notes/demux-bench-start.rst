Demultiplexer bench start-up and time step
==========================================

The first cut of the ``demux`` bench started from an operating point. With
five ``cml_demux2``, the divider latches and the flip-flops of the CMOS part,
gmin and source stepping failed at all four corners, also with node sets on
vbh and vgn. The supplies now ramp from zero over 1 ns with ``uic``, so every
latch starts in a state of its own, as the dividers must.

From zero, vgn of the ``bias`` block charges about 3 pF of tail gate area from
its 0.1 mA mirror. Hand runs with the same load put vgn 12 to 33 mV below its
final value after 20 ns and within 10 mV after 30 ns, at ss the slowest. A run
at ss that compared words from 20 ns found no PRBS7 offset for its first word,
so the words are now compared from 30 ns, the alignment is taken from the first
two words, and delays, margins and power come from the last 32 ns of the
107 ns run.

With a maximum step of 8 ps or more, runs at tt stopped with "Timestep too
small" at a clock edge, after the self-heating node of an npn13G2 had turned
NaN. A deck with one ``cml_demux2`` and one ``cml2cmos`` shows the same stop,
which moves with small changes of the tail current and goes away with an ideal
tail. Neither the gear method nor a tighter truncation tolerance helped. The
bench holds the step at 5 ps and takes about 15 CPU minutes at tt.

The deck now solves with KLU, which in a 15 ns cut of the bench at tt took 158 CPU s
against 186 s with the default solver. The bench also prints ``vgn_settle_mv``, the
distance of vgn from its final value when the words start.

One attempt to shorten the run gave vgn and vbh initial conditions near their final
values (0.55 V and 0.88 V) and started the words at 12 ns in a 93 ns run. It failed: while
the supplies ramp, the vgn diode pulls the line down again, and at 12 ns vgn was still
66 mV (tt) to 115 mV (ss) from its final value. At ss and ss_cold no word matched a PRBS7
offset, so every bit counted as an error. The bench went back to the 107 ns run with words
from 30 ns.
