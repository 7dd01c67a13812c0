Sampler testbench run time
==========================

The sampler testbench takes every decision on a fresh operating point, so that no
decision carries the memory of the one before (see the note on sampler hysteresis).
The first part finds the clock-to-output delay, the sampling instant, the sensitivity
and the aperture. The second finds the decision threshold at each of the 32 trim codes.
The bench is allowed 5 CPU minutes a corner, and it still takes more.

Decisions and their cost
------------------------

Each decision is a ``reset`` and a transient with its own operating point. At tt the
bench runs 107 such transients:

==========================  ===========  ========================================
search                      transients   resolution
==========================  ===========  ========================================
clock to output             1
sampling instant            10 and 1     0.088 ps (ten halvings of 90 ps), then a
                                         run at the middle for the edge times
sensitivity                 8            2.7% (eight geometric halvings of 1000:1)
aperture                    13           13 fixed edge times, 4 ps apart
trim thresholds             72           23.4 uV at code 0, 31.25 uV at codes +1
                                         and -1, 60 uV at the others
device stress               2
==========================  ===========  ========================================

The instant and sensitivity searches halve first and decide an end of their bracket only
when the halvings never left it, where that end must give the expected decision (or, for
the sensitivity, 0.05 mV resolved becomes the figure). Code 0 is searched with a 93.75 uV
step and two halvings, and codes +1 and -1 with a 62.5 uV step and one halving. These are
the brackets of the 3 mV and 0.25 mV steps with seven and three halvings used before, on
the same grid, so the thresholds come out the same. The supply current is read at the
start of the clock-to-output transient, whose operating point is the one the separate
operating point gave. The deck of commit 952f594 ran 121 at tt.

Hand runs of the bench's circuit at tt (schematic, 2026-12-21, other simulations on the
machine) gave these costs:

==============================================  ===========
step                                            CPU s
==============================================  ===========
operating point at code 0, default solver       1.8 to 2.8
the same under KLU                              1.8 to 1.9
157 ps of transient after it                    0.5 to 0.9
2.5 ns of transient, 1 ps maximum step          7.3 to 7.8
==============================================  ===========

The operating point at code 0 fails by Newton and by dynamic gmin stepping and is reached
by true gmin stepping, as are about half of the others. A decision therefore costs about
3.3 CPU s, two thirds of it in its operating point.

Figures before and after
------------------------

Runs of ``signoff sim signoff/sawrex.toml sampler --corner C`` (schematic, 2026-12-21,
one at a time, with four to six other simulations on the eight cores). The column before
is the deck of commit 952f594, run by signoff sim at tt and by hand at ss with the header
and netlist that signoff wrote for the ss run.

==================  =========  =========  =========  =========  =========  =========
figure              tt before  tt         ss before  ss         ff         ss_cold
==================  =========  =========  =========  =========  =========  =========
isampler_ma         4.7886     4.7886     4.5535     4.5535     5.0437     4.5827
tcq_ps              23.486     23.486     34.595     34.595     17.519     26.603
swing_mv            250.02     250.02     280.90     280.90     216.13     233.97
instant_ps          4.4793     4.4793     4.6017     4.6017     3.7828     5.0641
sensitivity_mv      0.42146    0.42146    1.6688     1.6688     0.13941    0.66676
aperture_ps         19.233     19.233     22.654     22.654     16.458     20.235
trim_min_mv         -26.058    -26.058    -26.102    -26.102    -26.282    -25.882
trim_max_mv         24.299     24.299     24.384     24.384     24.395     24.144
trim_step_mv        1.7944     1.7944     1.7056     1.7056     1.9119     1.7631
trim_zero_mv        0.0117     0.0117     -0.0117    -0.0117    -0.0117    -0.0117
vce_peak_v          1.4169     1.4169     1.3323     1.3323     1.5478     1.2393
lv_peak_v           1.2575     1.2575     1.2049     1.2049     1.3039     1.2315
transients          121        107        120        106        111        117
cpu_s               399.8      383.7      413.3      350.3      369.7      329.8
==================  =========  =========  =========  =========  =========  =========

Each figure must agree within the resolution of its search: 0.088 ps for the instant,
2.7% for the sensitivity, 30 uV for a trim threshold (half its bracket) and 60 uV for the
trim step. The figures that no search sets (supply current, clock-to-output, swing,
aperture and the stress peaks) come from the same transients and must agree to the
printed digits.
At tt and ss every figure, and each of the 32 thresholds printed on the way, is the same
to the last printed digit before and after. The CPU times moved with the load on the
machine as much as with the 14 transients saved, and every corner still misses its
5 CPU minutes.

Many decisions from one transient
---------------------------------

This was tried first and is not in the bench. One transient, started from one operating
point, took every decision of the four searches. The control script sets
``stop when time = T`` at the read time of the next decision, moves the data by
``alter @vdp[pwl]`` with a vector, and continues with ``resume``, so each search stays
adaptive. The run also halts at every corner of the new data, because a halt places a
breakpoint there and the altered source places none of its own. Note that ngspice prints
the time of a stop to six digits, which is 0.05 ps late in the tens of nanoseconds, so the
outputs were read by interpolating between the time points around the read time.

Each decision had a preset cycle before it (two cycles, 500 ps) or a pair of preset cycles
of both signs (three cycles, 750 ps), the same for every decision of a search. The runs
were hand runs of the deck that signoff wrote at tt (schematic, 2026-12-21):

==========================================  ============  =============  ===============
run                                         instant, ps   sensitivity,   trim threshold
                                                          mV             against the
                                                                         first line, mV
==========================================  ============  =============  ===============
one operating point a decision              4.479         0.421          0
two cycles, preset 5 mV above the input     not printed   not printed    -0.31 to +0.40
two cycles, preset 5 mV below the input     4.216         1.309          +0.70 and +0.73
                                                                         (codes 0 and 1)
three cycles, presets 5 mV above and then   not run       not run        +0.02 at code 0,
below, trim search alone from its own                                    +0.07 to +0.19 at
operating point                                                          codes 2 to 9,
                                                                         +0.30 to +0.59 at
                                                                         codes 10 to 15
==========================================  ============  =============  ===============

None of them agrees with the per-decision figures within their resolution. The runs show
three effects:

- The sign of a preset moved the code 1 threshold by 0.64 mV.
- After the instant search, whose 250 mV inputs sit at the negative level for most of each
  track phase, the sensitivity rose from 0.42 to 1.31 mV and code 0 moved by 0.4 to
  0.7 mV, although the later decisions had small inputs.
- With balanced presets and the trim search first, the difference grew with the threshold
  to about 2.4% of it at code 15, and after the jump from code +15 to code -1 it was
  0.55 mV.

All three are what self-heating of the input and regeneration pairs and their loads would
give. At a per-decision operating point the clocks stand still with the master in track,
so the input pair's temperatures settle to the static input, and the decision comes
before they move. In a running transient the pair conducts only in track mode, and the
temperatures follow the inputs and decisions of the last few nanoseconds. No run with
self-heating switched off was made, because that needs a change in analog/, so the cause
is not isolated.

The transient cost is the other limit. The halts restart the time step, and a decision
took 2.4 CPU s with two cycles and 3.8 CPU s with three, against about 3.3 s for an
operating point and a short transient. A version that agreed thermally would need at
least three cycles a decision and would not meet the budget.

Solver and gmin stepping
------------------------

KLU was tried on top of the fewer decisions at tt (schematic, 2026-12-21). Alone, it took
266 CPU s (signoff sim), but the operating point of one decision at code 7 failed
(singular matrix at node e2n, then true gmin stepping, source stepping and the transient
operating point failed), which voids the run. With a 1 Gohm shunt on every node
(``rshunt=1e9``, hand run) every operating point converged, but the figures moved
(sensitivity 0.433 against 0.421 mV, trim step 1.763 against 1.794 mV) and the run took
314 CPU s. With a 1 Tohm shunt (signoff sim) the run passed with the figures of the
default solver in 326 CPU s, against 384 CPU s for the default solver beside the same
load, but its operating points printed 187 singular-matrix warnings at node e2n. A single
failed operating point voids a corner, so the bench keeps the default solver.

The choice of gmin stepping also decides the slave's state at the operating point. With
``gminfactor`` at 5, 3 or 20 the slave of the code 0 operating point came out balanced
(1 uV between its outputs) instead of holding a zero, so the first trim decision would
start from another history. The default is kept.

Earlier attempts
----------------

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
searches with fewer decisions, decoder 1 inputs held low              412
the same with KLU                                                     339
====================================================================  =========

The trim search decides at a guess, steps by one width until the decision changes and
halves the bracket it found. The guess for every code after the second of each run is
the line through the last two thresholds, so most codes take two decisions. Holding D1
and E1 low at decoder 1 let dynamic gmin stepping converge again at most codes.

KLU halved the cost of the trim search then, but at tt one operating point of the search
(code -16) failed with "Timestep too small", which voided the run. The runs with signoff
sim after the trim cascode fix took 412, 421, 528 and 399 CPU s at tt, ff, ss and
ss_cold, while other simulations shared the machine. With the input and regeneration
pairs built from two instances a side, the bench took 595, 478, 580 and 452 CPU s at tt,
ff, ss and ss_cold (signoff sim, two corners at a time beside other simulations), and 393,
392, 352 and 346 CPU s at tt, ss, ff and ss_cold in the .ci/run of e9efa68.
