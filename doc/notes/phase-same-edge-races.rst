Same-edge races in the phase decision
=====================================

The first cut of the phase decision followed the rule at tt, but the phase bench
(benches/phase.sp, tt, schematic) found only about 18 ps of margin in two captures when it
moved one clock against another in its copy with split clocks. The comparators failed when
their clock came 24 ps after the realign clock, and the call latch failed when its clock
came 24 ps after the comparator clock.

Both are races on a single edge. The comparators capture on the pair 3 edge that also opens
the realign latches, so their hold time is the delay of a realign latch and a decoder. The
call latch closes on the edge that opens the comparators again, so its hold time is the
delay of a comparator and the toggle gate. With 1.2 mA realign latches and an unloaded
toggle gate, both delays were about 20 ps.

The realign latches were then run at 0.6 mA with 417 ohm loads and 38 fF on each output, and
each toggle gate output carries 97 fF. Both paths had more than 50 ps of setup to spare. Hand
runs of the split-clock searches then gave 34 ps for the comparators and 41 ps for the call
latch. The hysteresis pair was given a 2 kohm and 19 fF low-pass on its call inputs in the
same change. No run tested the low-pass on its own. The comparator race came back at ff and
was removed by realign flip-flops on pair 2 (phase-comparator-hold.rst), while the call latch
keeps the slowed toggle gate.

The first split-clock search of the call latch also failed with the latch clock 24 ps
early. That failure was in the bench. It read the call at the fixed 1:2 demux capture times,
which an early call latch clock had left. The bench now reads the call in the call latch's
own hold phase whenever that latch's clock moves.
