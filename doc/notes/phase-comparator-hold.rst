Comparator hold time in the phase decision
==========================================

The window and no-transition comparators capture the vote and transition nodes on the
rising edge of pair 3, at 343.75 ps. The decoders in front of them see the realigned D0,
E0, D1 and E1 of the group, the direct D2, E2, D3 and E3, and the direct D0 of the next
group.

In the first cut the realign stage was four latches, transparent while pair 3 is high, so
they reopened on the very edge at which the comparators captured, and the comparators' hold
time was the delay of a realign latch and a decoder. Slowing the latches (0.6 mA, 417 ohm
and 38 fF on each output, phase-same-edge-races.rst) raised it from about 18 ps to 34 ps at
tt and 33 ps at ss_cold on the old phase bench, but the same bench gave 22 ps at ff, under
the 30 ps that every capture must keep. That bench drove the block from ideal PWL edges at
a fixed 25 ps tcq.

Each realign latch is now a master-slave flip-flop of two 0.6 mA latches, which spends the
realign budget of 4 x 1.2 mA. The flip-flops capture on the falling edge of pair 2
(187.5 ps), when E1 has settled, and their outputs hold from 187.5 ps + tcq to 437.5 ps +
tcq. The first decoder input that changes after the comparators capture is then the direct
D2 of the next group, 31.25 ps + tcq later, and the capture no longer races the edge that
opens the realign stage. The 38 fF capacitors came out. The flip-flops take pair 2's second
clock buffer, which now carries eight clock pairs, and the dummy loads of the other second
buffers in rx_cml were changed to match.

The phase bench now drives the block from eight transistor samplers with their real loads
and moves each capture clock edge in its own trial groups (phase-bench-run-time.rst). The
figures below come from ``signoff sim`` of that bench at each corner (schematic). Each is
the largest shift in ps that still captured right, and the trials run from 20 to 73.75 ps,
so 73.75 is a lower bound.

=========================  =====  =====  =====  =======
capture                    tt     ss     ff     ss_cold
=========================  =====  =====  =====  =======
realign setup              73.75  73.75  73.75  73.75
realign hold               73.75  73.75  62.5   73.75
comparator setup           73.75  73.75  73.75  73.75
comparator hold            42.5   51.25  42.5   42.5
call latch setup           73.8   73.7   73.8   73.7
call latch hold            51.2   73.8   51.2   51.3
=========================  =====  =====  =====  =======

The comparator hold is the smallest margin at every corner; it failed at the next shift,
51.25 ps (62.5 ps at ss). The data of the CML 1:2 demuxes now stay valid until D2 changes
at 375 ps + tcq, where the realign latches gave way at 343.75 ps + tlatch.
