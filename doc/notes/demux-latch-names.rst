Names of inner subcircuits
==========================

Each CML block of the demultiplexer defines its latch as a subcircuit inside
its own file. The first cut named both of them ``latch``. ``signoff`` copies
every cell into one ``cells.spice`` and moves nested definitions to the top
level, so the two definitions collided and one block ran with the other's
latch, at the wrong current, without any warning. The ``cells.spice`` of the
first ``demux`` bench run at tt showed it.

The latches are now ``div2_latch`` and ``demux2_latch``. Give every inner
subcircuit a name that starts with its block.

The local clock buffers of ``cmos_demux8`` are a subcircuit of their own,
``cmos_demux8_clocks``, defined at the top of that file, so that the benches can
hang the clock loads of the other nine demultiplexers on the shared clocks.
