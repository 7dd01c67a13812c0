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
that edge to mid-bit. The bench (schematic) reports 235 ps of setup and 256 ps
of hold at tt.

The plan's timing table names the edge 250 ps after the launch for this stage.
With these drivers the launching edge is the one that samples mid-bit, so the
table needs that change.
