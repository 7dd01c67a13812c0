Divider delay
=============

The first cut of ``cml_div2`` had its output latch transparent while ckn was
above ckp, so the divider toggled on the falling edge of pair 0. A hand run of
the divider with its clock buffer and five ``cml_demux2`` loads at tt put the
output 149 ps after the rising edge. Swapping the clock inputs of the two
latches made the divider toggle on the rising edge, and the same run then gave
24 ps, below the 25 ps floor of the plan, with 0.8 mA latches, a 1.2 mA driver
pair and 1.6 mA followers.

The currents are now 0.5 mA in each latch, 0.4 mA in the driver pair and
0.6 mA in each follower, so the followers slew the 26 clock loads more slowly.
The hand run gives 39 ps at tt, 30 ps at ff and 56 ps at ss, and the ``demux``
bench (schematic) reports ``tdiv_ps`` of 38.3 ps at tt. The block draws 2.6 mA
of its 6 mA budget.
