Run time of the demultiplexer bench
===================================

The ``demux`` bench is a script, ``benches/demux.py``, that runs six decks at each corner.

==========  ======================================================================  ===========
deck        contents                                                                length
==========  ======================================================================  ===========
bias        the bias block alone, for the nodesets of the others                    operating point
crossing    the slice from the sampler outputs to the converters, and the CMOS      3.4 ns
            clock path
ladder      the divider and the five demuxes from sources of CML impedance          about 10 ns
converter   four ``cml2cmos`` at their operating point                              operating point
search      the CMOS blocks alone, first-stage setup and hold tests                 about 13 ns
bits        the CMOS blocks alone, two 1:8 demuxes on PRBS7 at 2 Gb/s               43 ns
==========  ======================================================================  ===========

The first cut was a single deck of 107 ns of CML at a 5 ps step, from zero supplies, and took
about 21 CPU minutes a corner. Starting from an operating point removed the 30 ns that vgn
needed to settle (``demux-bench-start.rst``), and only the CMOS blocks run long enough to
compare 128 bits.

The CMOS blocks set the cost of the bits run. ngspice takes about 8 us to evaluate one sg13_lv
device, and the run needs about 105 time points a nanosecond. Hand runs of 10 ns at tt took
19 CPU s with ``cmos_div8`` and one ``cmos_demux8`` and 148 CPU s with all ten, so the cost of
a compared bit hardly depends on how many demuxes share the run. Two demuxes for 43 ns were
kept. A longer maximum step gave the same 4500 points (40 and 100 ps), and KLU saved about a
sixth, so it is used.

The CPU time of one corner grows by about a fifth when the other cores are busy. The runs below
are ``signoff sim signoff/sawrex.toml demux``, one corner after the other, with four to six
other simulations on the eight cores. The total is the bench's own ``cpu_s``.

=========  =======  =======  =======  =======
deck       tt       ss       ff       ss_cold
=========  =======  =======  =======  =======
crossing   89 s     73 s     95 s     104 s
ladder     42 s     41 s     44 s     41 s
search     35 s     21 s     38 s     27 s
bits       135 s    116 s    161 s    102 s
total      301 s    251 s    338 s    274 s
=========  =======  =======  =======  =======

The bench is allowed 5 CPU minutes a corner, and ff and tt ran over in these runs. The
crossing deck spends 20 to 40 s of its time in the operating point.
