Run time of the model bench
===========================

The model bench (``model/bench.py``) runs two block decks at its corner, the front-end
ac at all eight boost codes and the sampler block bench as far as its aperture, and then
the statistical eye and 5500 CLK250 cycles of the RTL loop on the model. Every bench is
allowed 5 CPU minutes a corner. The jitter bench runs the same two decks at ss.

The sampler deck takes the instant, the sensitivity and the aperture from the same
searches as the sampler bench (12 bisection steps for the instant, 10 for the
sensitivity and 13 points of aperture), so that the model's figures are the bench's own.
That is 37 transients of about 0.5 ns, each from a fresh operating point with D2's loads
in ``rx_cml`` (two decoders, a 1:2 demux and its clock buffer).

Where the time goes
-------------------

With the first sampler master (one instance a side), a hand run of one transient of the
deck at tt (schematic) took 7.4 s of analysis, of
which 3.6 s were the operating point and 3.8 s the transient (523 time points, 1560
iterations). The operating point took 1865 iterations. The direct Newton attempt fails
after its 100 iterations, dynamic gmin stepping fails, and true gmin stepping then
converges. At ss the same operating point takes 2972 iterations against 1546 for the
transient, so there it is two thirds of the deck. Every transient of the deck starts
from the same point, because only the data edges and levels after t = 0 change.

The circuit has more than one operating point. With ``gminfactor=3`` the solver
converged to another point, on which the demux outputs moved by 134 mV and a decoder
node by 235 mV, so a change to the solver is kept only where it finds the same point.

What was tried
--------------

Each attempt below is a hand run of the operating point, or of one transient from it,
beside other simulations on the shared machine, with the first master unless the row
says otherwise. "Same point" means every node within
0.1 uV of the point found with the default solver.

.. list-table::
   :header-rows: 1

   * - change
     - corner
     - result
   * - nodesets on all 460 circuit nodes from a stored operating point
     - tt
     - direct Newton still fails, operating point 7.3 s, slower
   * - ``.ic`` on all 460 nodes from a stored operating point
     - ss
     - same point in 239 iterations, but each load with the initial conditions took
       about 20 ms, so no time was saved
   * - ``.ic`` on the 52 top-level nodes, or those and the bias block
     - ss
     - gmin stepping as before, 3073 iterations, slower
   * - KLU with ``noopiter``
     - tt
     - 3516 iterations a transient, no faster than ``noopiter`` alone
   * - ``gminsteps=10`` (stepping from the start), ``gminsteps=0`` (source stepping)
     - tt
     - about 35700 iterations and 33 s for the operating point
   * - ``itl1=400`` with ``noopiter``
     - tt
     - 2064 iterations, slower
   * - ``rshunt=1e12`` with ``noopiter``
     - tt
     - no faster, and the point moves by 14 uV
   * - ``.ic`` on every node and ``uic``, so that no transient repeats the operating point
     - tt, master with two instances a side
     - the devices' internal nodes take no initial condition, and the transient fails
   * - ``noopiter`` in the front-end ac deck
     - ss
     - 71 CPU s against 68 s, the same responses
   * - ``noopiter``
     - every corner
     - first master: same point at every corner, operating point 100 iterations shorter
       at tt, ff and ss_cold and 192 iterations longer at ss; master with two instances
       a side: another point at tt (see below)

Three operating points in a row took these CPU seconds with the first master (hand run):

=========  ========  ============
corner     default   ``noopiter``
=========  ========  ============
tt         11.1      6.6
ff         7.2       5.7
ss_cold    3.4       3.1
ss         9.8       11.2
=========  ========  ============

With the first master, skipping the direct Newton attempt cut the tt bench from 284 to
195 CPU s (sampler deck 241 to 152 s) with every figure the same to the printed digits,
and ff and ss_cold took 235 and 219 s. Then each side of the master's input pair and
latch became two instances in parallel. With that master at tt, ``noopiter`` converged
to another operating point, on which a latch of the demux load sat in its other state
(its collectors 0.16 V apart from the default solver's point), and three operating points
took 12.0 CPU s against 10.5 s. The deck therefore keeps the default solver.

Results
-------

These are the model bench's runs with ``signoff sim`` (schematic) on 2026-12-20, beside
the other members' simulations, with the master of two instances a side and the default
solver. The jitter bench's run at ss is listed with them.

.. list-table::
   :header-rows: 1

   * - run
     - bench, CPU s
     - sampler deck, CPU s
     - front-end ac, CPU s
   * - model, tt
     - 282
     - 219
     - 50
   * - model, ss
     - 288
     - 230
     - 45
   * - model, ff
     - 260
     - 193
     - 53
   * - model, ss_cold
     - 275
     - 172
     - 88
   * - jtol, ss
     - 338
     - 248
     - 38

The loop on the model takes about 9 CPU s and the statistical eye about 3 s. With the
two-instance master, dynamic gmin stepping converged at ss on every operating point of
the deck, with no fall-back to true gmin stepping. The model bench met its
5 CPU minutes at every corner in these runs, with 12 to 40 s to spare, so a heavier load
on the machine can still push it over. The jitter bench, which adds about 29000 cycles
of the RTL loop to the same decks, missed it by 38 s. The deck's cost is still the
operating point that each of its 37 transients repeats.

