CTLE boost range
================

ctle2 sets its boost with three binary pairs of MIM capacitors from its emitters to
bottom plates that an lv switch ties together, so a code adds capacitance across the
degeneration and moves its zero down. The first model picks the code whose
noise-free PRBS7 eye through the channel has the largest height times width
(``model.codes.best_boost``). With the first cut (90 fF steps, 4.0 to 12.7 dB of
peaking at tt) it picked code 7 at tt, ff and ss_cold and 6 at ss.

A switched emitter capacitor raises the gain above its zero instead of lowering the
gain below it, so the eye height keeps growing with the code. The product only falls
once the top codes over-equalize and the width shrinks faster than the height grows.
The runs below call ``model.blocks.front_end_ac`` and ``model.codes.best_boost`` on
the schematic at each corner (front end into the sampler bank, as the lane bench
does):

=============================================== ======= ===== ===== ========
design                                          tt      ss    ff    ss_cold
=============================================== ======= ===== ===== ========
DC gain -8.8 dB, 90 fF steps, 7.8 to 16.6 dB    7
same, 135 fF steps, 7.9 to 18.1 dB              7
same, 200 fF steps                              5       1     7     4
rppd loads and degeneration, 200 fF steps       5       1     6     4
same, 300 fF steps                              4       2     4     2
final: ctle1 at 1.5 mA, plates at 0.13 V        4       1     4     2
=============================================== ======= ===== ===== ========

The final design gives 8.4 to 19.7 dB of peaking at tt and 9.1 to 19.1 dB at ss
(``ctle`` bench). Its products are flat near the best code: at ss codes 1 and 2 are
equal within 0.1%, and codes 1 to 4 lie within 2.1% of each other. Code 7 lies 3%
(ff) to 10% (ss) below the best, and code 0 31% to 67% below, so a small change of
the front end can move the choice by a code or two. At ff the margin to code 7 is the
smallest.

The best eyes of the final design (noise-free model, schematic):

======== ====== ============ =========
corner   code   height, mV   width, UI
======== ====== ============ =========
tt       4      127.7        0.792
ss       1      121.1        0.862
ff       4      115.2        0.852
ss_cold  2      119.6        0.815
======== ====== ============ =========

The steps are uneven (4.9 dB from code 0 to 1 and 0.3 dB from 6 to 7 at tt), as
``front-ctle-peaking`` explains for the first cut.
