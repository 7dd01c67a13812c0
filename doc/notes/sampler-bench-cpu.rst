Sampler testbench run time
==========================

The sampler testbench takes every decision on a fresh operating point, so that no
decision carries the memory of the one before (see the note on sampler hysteresis).
The first part finds the clock-to-output delay, the sampling instant, the sensitivity
and the aperture. The second finds the decision threshold at each of the 32 trim codes.
The bench is allowed 5 CPU minutes a corner.

With the slave loaded by its real fan-out (two ed_decoder and a cml_demux2 on a 2 GHz
clock buffer), the operating point no longer converged by dynamic gmin stepping. It
fell back to true gmin stepping, about 2400 iterations and 3 s, and the bench took
745 CPU s at tt. The operating point runs into NaN in the bias block on its first Newton
iteration whatever the nodesets, the source stepping fails, and only gmin stepping
reaches it, so its cost is set by how far gmin stepping has to go.

These changes were tried, each a full run at tt (schematic, hand run):

====================================================================  =========
change                                                                CPU s, tt
====================================================================  =========
real fan-out, bench as before                                         745
searches with fewer decisions (below), decoder 1 inputs held low      412
the same with KLU                                                     339
====================================================================  =========

The trim search now decides at a guess, steps by one width until the decision changes
and halves the bracket it found. The guess for every code after the second of each run
is the line through the last two thresholds, with a 60 uV step, so most codes take two
decisions and the thresholds are known to 30 uV. The instant is bisected in a 90 ps
bracket in 12 decisions and the sensitivity in 10. Holding D1 and E1 low at decoder 1
lets dynamic gmin stepping converge again at most codes, in about 0.9 s.

KLU halved the cost of the trim search, but at tt one operating point of the search
(code -16) failed with "Timestep too small", which voids the run, so the bench keeps the
default solver. The runs with signoff sim after the trim cascode fix took 412, 421, 528
and 399 CPU s at tt, ff, ss and ss_cold, while other simulations shared the machine.
The bench misses its 5 CPU minutes at every corner. Most of the remaining time is the
operating point that each of the 120 or so decisions repeats.

With the input and regeneration pairs built from two instances a side, the bench took
595, 478, 580 and 452 CPU s at tt, ff, ss and ss_cold (signoff sim, two corners at a time
beside other simulations).
