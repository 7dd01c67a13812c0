Device stress in the CMOS divider and flip-flops
================================================

No sg13_lv device may see more than 1.32 V between any two terminals over a transient, so at
ff, with a 1.26 V supply, no node of ``cmos_div8`` or ``cmos_dff`` may swing more than 60 mV
past a rail. The ``demux`` bench judges this with the probes of ``benches/stress.py`` on every
deck it runs (row ``lv_demux``), and names the worst pair of each deck in its log.

The first probes ran on ``cmos_div8`` and ten ``cmos_demux8`` alone, with a 2 GHz clock
through 1 kohm, for 12 ns. The designs as they stood gave 1.51 V at tt and 1.54 V at ff. The
worst pair was the carry NAND of the divider: the node between its two series NMOS floats when
both are off, and the falling gate of the upper device pulled it to -0.30 V, which put 1.51 V
across that device. Next came the clocked-inverter feedback of every flip-flop, whose inner
node floated the same way (1.46 V).

Four changes were tried, each run at tt and ff with the same probes.

==  ==========================================================  ==========  ==========
#   change                                                      tt          ff
==  ==========================================================  ==========  ==========
0   designs as they stood                                       1.51 V      1.54 V
1   carry by two levels of transmission gates, no NAND          1.46 V      not run
2   flip-flop feedback through an inverter and a gate           1.44 V      1.48 V
3   a buffer between the two levels of gates in the divider     1.39 V      1.42 V
4   8 fF gate capacitors on the divider's next-state nodes      1.35 V      1.39 V
==  ==========================================================  ==========  ==========

Change 4 stopped the divider at ss, because the capacitors slowed the next-state nodes past
the 2 GHz period, so it was taken out. Transmission gates with the PMOS as narrow as the NMOS,
so that their clock kicks cancel, together with a master inverter of 0.6 and 1.2 um, brought
the flip-flop nodes to 1.31 V at tt. The demux bench then counted 10 errors in 128 bits at
ss_cold, and the flip-flop went back to its earlier sizes. The designs keep changes 1 to 3.

The worst node is now d1, the next state of the divider's second bit. A pair of transmission
gates selects b1 or its inverse under b0 and d0, and d0 comes one inverter after b0, so when b0
switches the two gates couple into d1 one after the other instead of together. The clock of
the flip-flop behind d1 adds its own kick. In the demux bench d1 reaches 0.17 to 0.23 V below
ground, and every deck that holds the divider names it as its worst pair.

=========  =======  =======  =======  =======
figure     tt       ss       ff       ss_cold
=========  =======  =======  =======  =======
lv peak    1.396 V  1.327 V  1.426 V  1.365 V
VCE peak   1.520 V  1.446 V  1.566 V  1.599 V
=========  =======  =======  =======  =======

These come from ``signoff sim signoff/sawrex.toml demux`` at each corner, on the schematics.
In the runs of the CMOS blocks alone, the flip-flop nodes came next after d1, at 1.33 V at tt
and 1.39 V at ff. A next-state gate whose selects switch together, or a counter on a
slower clock, were the changes left to try.

Later attempts
--------------

Four more changes were tried in a copy of the tree. Each was first run as a probe of the
divider, one demux and nine clock buffers at ff, and of ten flip-flops on one clock with a
97 ps edge, as the lane hangs them. The best went through the demux bench.

5. The synchronous counter was replaced by a ripple counter. Three flip-flops each toggle
   through an inverter on their own output and clock the next, and a fourth flip-flop on
   ``ckn`` retimes bit 2 for CLK250. Node d1 and every other divider node left the worst
   pairs, and the peak moved to s1 of the flip-flops at 1.41 V at ff.
6. Every clocked transmission gate got a PMOS as wide as its NMOS. The probe peak at ff
   fell to 1.365 V, on m1, and the divider still counted at ss_cold. Gate capacitors on m1
   and s1 brought ff to 1.314 V, but the divider then stopped at ss_cold, because the master
   node no longer reached the rail within half a period.
7. The flip-flop took ``ckp`` from ``ck`` through an always-on transmission gate, so that
   both clock phases lag ``ck`` by one stage, with gate capacitors on mf, sf, m2 and ckb.
   The probe gave 1.322 V at ff. The demux bench gave 1.353 V at ff and 1.302 V at tt, and
   0 errors in 128 bits at ff, tt and ss_cold, but the CMOS hold margin fell to 27.6 ps at
   ss_cold, and at ss the first-stage search found captures failing at alternate distances
   and gave no requirement.
8. A stronger local clock inverter, larger capacitors on ckb and a narrower master gate
   brought the bench's search deck at ff to 1.324 V on ckb of the first stage, but the
   divider stopped at ss_cold.

The remaining overshoot, 30 to 50 mV on inverter outputs (ckb, mf, m2), comes with clock and
data switching together, and every change that added enough capacitance to hold it stopped
the divider at ss_cold. None of these changes is in the design. Row ``lv_demux`` stays unmet.

Every node over the limit at ff
-------------------------------

The bench names only the worst pair of each deck. To see every pair, the ``bits.sp`` deck of
``signoff sim signoff/sawrex.toml demux --corner ff`` (2026-12-21, schematic, the divider,
two demuxes and the clock loads of the bench) was run again by hand with a loop after the
probes that prints each of its 1411 sg13_lv terminal pairs above 1.32 V. The run gave
1.425 V, as the bench does, and 434 pairs over the limit. The nodes below take part in
them. A node listed with a negative level swings below ground.

=====================  ==================================================  ===========
block                  node                                                worst pair
=====================  ==================================================  ===========
``cmos_div8``          d1 (to -0.15 V, against ckn)                        1.425 V
``cmos_div8``          tog (to -0.13 V), d2 (to -0.12 V and 1.373 V)       1.385 V
``cmos_div8``          togn, togb (1.375 V)                                1.382 V
``cmos_div8``          s1, m1, m2 and mf of its flip-flops                 1.371 V
``cmos_div8``          b0, b1, b2, b1n (to -0.10 V), b2n, d0               1.367 V
``cmos_demux8``        s1, m1 and m2 of every flip-flop                    1.391 V
``cmos_demux8``        mf, sf, ckb, cks and clks                           1.356 V
``cmos_demux8``        the word outputs (w00 to w17) against the next s1   1.362 V
=====================  ==================================================  ===========

A fix of d1 alone would leave the row near 1.39 V, on s1 and m1 of the flip-flops. This run
does not isolate a cause. In ``cmos_dff`` the ckb edge lags ck by one inverter, and each
transmission-gate PMOS is twice its NMOS, so the two clock kicks on s1, m1 and m2 do not
cancel. The fix to try next is both clock phases generated once and matched in delay,
transmission gates with equal devices, and a divider whose next-state nodes are always
driven (the ripple counter of change 5), keeping the CMOS hold margin at ss_cold. The lane's
``cmos_dff`` loads (row ``lv_lane``) are the same flip-flop.

The VCE peak belongs to the input pair of the clock converter, whose inputs sit at clock level.
At ss_cold it lies 1 mV under the 1.6 V that row ``vce_demux`` allows.
