Flip-flop keepers
=================

To save run time, one cut of ``cmos_dff`` replaced the clocked feedback of
both latches with weak keepers that are always on (w=0.15u l=0.5u). The
``demux`` bench at ss then sampled no word, because CLK250 never rose. In a hand
run of ``cmos_div8`` and ``cmos_demux8`` alone with an ideal 2 GHz clock, the
second bit of the counter never toggled at ss and ss_cold: its input comes
through two transmission gates, and the master node rose only to 0.7 V against
the keeper before the clock closed the master.

The flip-flop went back to clocked feedback in both latches, so no write fights
a keeper. The same hand run divided by eight at tt, ss, ss_cold and ff. Each
latch now holds through an inverter and a transmission gate that opens while the
latch is transparent, which keeps that property and drives every node (see
``demux-cmos-stress.rst``).
