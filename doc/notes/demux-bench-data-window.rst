Data window in the demultiplexer bench
======================================

The crossing deck of the ``demux`` bench runs the five ``cml_demux2`` behind the slice's own
sources, wired as in ``rx_cml``. The realigned D0 and D1 and the call come from
``phase_decision`` with its second clock buffers on pairs 2 and 3, and D2 and D3 from the
slaves of samplers S4 and S6 on their own clock buffers. The other sampler outputs come from
sources of the slave's impedance. Every stream therefore carries the loads and the edges it
has in the slice, and they move with the corner as the slice's do.

An earlier cut fed one demux from a ``realign`` latch on pair 3 and another from a latch on
pair 2 inverted, to span the data window. Since the realign stage became a flip-flop on pair 2,
that pair of latches no longer matched the slice, and it left D2 and the call out. The runs of
the new deck show why both matter: the call has the least hold and the realigned D1 the least
setup.

======  =================================  =========  ========
stream  edges after pair 0 rises, tt       setup, tt  hold, tt
======  =================================  =========  ========
r0      219 ps                             86 ps      164 ps
r1      224 ps                             80 ps      169 ps
d2      148 ps                             157 ps     92 ps
d3      210 ps                             94 ps      155 ps
call    118 ps                             186 ps     62 ps
======  =================================  =========  ========

The distances run from each stream's edges to the divider edges at the demux pins, from a hand
run of the crossing deck at tt (schematic). The bench turns them into margins by taking off the
requirement that the ladder deck measures for the same latch (see
``demux-capture-margins.rst``).
