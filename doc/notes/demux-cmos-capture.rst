CMOS first-stage capture edge
=============================

The first cut of the ``demux`` bench converted the falling divider edge, 250 ps
after the edge that launches the data, and used it for the first stage of
``cmos_demux8``. The bench at tt then reported a setup margin of 47 ps and a
hold margin of 437 ps at that flip-flop: the sample sat at the end of the bit,
not in its middle.

The cause is the CMOS clock distribution. The 2 GHz clock passes the drivers
of ``cmos_div8`` and the local buffer of ``cmos_demux8``, which take about
220 ps at tt because a fan-out-of-four inverter of sg13_lv takes about 65 ps
there, while the data goes straight from its converter to the flip-flop. The
clock converter now follows the launching edge, and the same drivers bring
that edge to mid-bit. The bench (schematic) reported 235 ps of setup and 256 ps
of hold at tt.

The drivers slow down at ss and speed up at ff, while the data path holds only
a converter, so the sample moves through the bit with the corner. The crossing
deck of the bench measures the clock path from the converted clock to the first
stage at 245 ps at tt, 181 ps at ff, 363 ps at ss and 342 ps at ss_cold, and the
first-stage margins in ``demux-capture-margins.rst`` follow it: the hold side is
the smaller one at ss and ss_cold, the setup side at ff.

The plan's timing table names the edge 250 ps after the launch for this stage.
With these drivers the launching edge is the one that samples mid-bit, so the
table needs that change.
