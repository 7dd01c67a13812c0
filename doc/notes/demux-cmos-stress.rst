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
and 1.39 V at ff. Row ``lv_demux`` stays unmet. A next-state gate whose selects switch
together, or a counter on a slower clock, are the changes left to try.

The VCE peak belongs to the input pair of the clock converter, whose inputs sit at clock level.
At ss_cold it lies 1 mV under the 1.6 V that row ``vce_demux`` allows.
