Demultiplexer bench start-up
============================

Every deck of the ``demux`` bench starts from an operating point. The bench first runs the
bias block alone and sets vbh and vgn as nodesets, so the tails start at their final current
and the run needs no settling time. Each bench clock is a sum of sines that holds its value at
t = 0, and all three pairs sit low there, as the lane's pulse clocks do.

The first cut started from zero supplies with ``uic`` instead, because no operating point
converged with five ``cml_demux2`` and the CMOS flip-flops. From zero, vgn took 30 ns to come
within 10 mV of its final value, which made the bench run 107 ns of CML at a 5 ps step and
cost about 21 CPU minutes a corner. A run that set vgn and vbh as initial conditions failed,
because the vgn diode pulled the line down again while the supplies ramped.

Hand runs of the crossing deck found these conditions for an operating point at all four
corners.

- The converters, the CMOS divider chain and the flip-flops draw from a 1.2 V supply that
  rises from 0 to its value between 0.05 and 0.35 ns. With that supply at its value the
  operating point failed at ff in gmin and source stepping, even without the phase decision.
- Samplers S4 and S6 keep only their slave latch, fed by a source of the master's impedance.
  With ``samp_master`` and its trim in the deck, the first transient step failed on the trim
  reference at tt.
- KLU, 1000 iterations a step (``itl1``), ``noopiter`` and a 1 Gohm shunt on every node. After a
  change to the bias block's vcm divider, the same deck without the shunt failed at tt in
  dynamic and true gmin stepping, and so did the default solver with a 10 Mohm shunt.

With these, the operating point of the crossing deck takes 20 to 40 CPU s. It is the most
fragile step of the bench: a change in any block can move it back to failure.

The ladder deck at ss_cold stopped with "Timestep too small" at 10.06 ns, on the input pair of
a converter, with the charge tolerance of 1e-15 C that every deck carries. A tolerance of
1e-16 C, or a 4 ps maximum step, carried it to the end, and both CML decks now run with
1e-16 C. With a 10 ps maximum step the crossing deck stopped at 0.1 ns, so it keeps 5 ps.
