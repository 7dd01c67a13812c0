Run time of the model bench
===========================

The model bench (``model/bench.py``) runs two block decks at its corner, the front-end
ac at all eight boost codes and the sampler block bench as far as its aperture, and then
the statistical eye and 5500 CLK250 cycles of the RTL loop on the model. Every bench is
allowed 5 CPU minutes a corner.

The runs below were made with ``signoff sim`` beside other simulations on the shared
machine (schematic). Blank cells were not kept.

.. list-table::
   :header-rows: 1

   * - corner
     - bench, CPU s
     - sampler deck, CPU s
     - front-end ac, CPU s
   * - tt (first run)
     - 316
     - 244
     - 66
   * - tt
     - 245
     -
     -
   * - tt
     - 225
     - 156
     - 55
   * - ss
     - 339
     -
     -
   * - ff
     - 258
     -
     -
   * - ss_cold
     - 174
     - 136
     - 25

The loop on the model took about 9 CPU s and the statistical eye about 3 s, so the two
decks set the run time. The sampler deck runs about 45 transients of 0.5 to 0.6 ns. It
now carries the loads of D2 in ``rx_cml`` (two decoders, a 1:2 demux and its clock
buffer), and each transient took 5 to 6 s. With the earlier load of two latch inputs the
same cut of the bench took 80 CPU s at tt. The jitter bench runs the same decks and took
240 CPU s in all at ss, of which 162 s were the sampler deck, so the spread between runs
comes from the machine's load as much as from the corner.

The ss run misses the cap by 39 s, and the first tt run by 16 s. This is not fixed. The
model must take the instant, the sensitivity and the aperture from the same bench that
gives the sampler's own figures, so the copy keeps the bench's searches (16 bisection
steps for the instant, 14 for the sensitivity and 13 points of aperture). Fewer steps in
the copy would save about a fifth of the deck, but its figures would then differ from the
sampler bench's.
