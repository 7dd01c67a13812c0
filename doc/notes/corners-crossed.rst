Crossed corners
===============

The locked corners move the MOS, HBT and passive corners, both supplies and the temperature
together. The specification allows each supply to sit 5% either way over 0 to 105 °C, and
the kit gives the resistors, the MIM capacitors and the HBTs corners of their own, so
combinations exist that none of the four locked corners reaches. ``corners/crossed.toml``
includes ``signoff/sawrex.toml`` and adds four of them.

============  ====  =====  ================  =======  ========  ======
corner        MOS   HBT    res and cap       vdd      vdd_lv    temp
============  ====  =====  ================  =======  ========  ======
ss_cold_high  ss    wcs    wcs               2.625 V  1.26 V    0 °C
ff_hot_low    ff    bcs    bcs               2.375 V  1.14 V    105 °C
ss_fast_rc    ss    wcs    bcs               2.375 V  1.14 V    105 °C
ff_slow_rc    ff    bcs    wcs               2.625 V  1.26 V    0 °C
============  ====  =====  ================  =======  ========  ======

Every crossing is expressed directly. ``process`` picks the MOS and diode libraries, and
``res``, ``cap`` and ``hbt`` pick ``cornerRES``, ``cornerCAP`` and ``cornerHBT`` each on its
own, as the deck headers of the runs show. Four more corners skew the supplies apart, since
each may sit 5% either way on its own.

===============  ====  =====  ================  =======  ========  ======
corner           MOS   HBT    res and cap       vdd      vdd_lv    temp
===============  ====  =====  ================  =======  ========  ======
skew_vcc_high    ss    wcs    wcs               2.625 V  1.14 V    105 °C
skew_vcc_low     ss    wcs    wcs               2.375 V  1.26 V    105 °C
ff_cold_vcc_low  ff    bcs    bcs               2.375 V  1.26 V    0 °C
ff_hot_vcc_high  ff    bcs    bcs               2.625 V  1.14 V    105 °C
===============  ====  =====  ================  =======  ========  ======

``signoff/supplies.toml`` runs the demux bench at the first two in CI
(``doc/notes/demux-skewed-supplies.rst``). The other two come from runs that showed the
sampler's smallest latch swing and the demux bench's highest VCE.

Running them
------------

``make crossed`` runs the shortest bench of each block (``ctle``, ``rl``, ``sampler``,
``phase`` and ``demux``) at each crossed corner with ``signoff sim corners/crossed.toml BENCH
--corner C``, one run after the other. It is kept out of ``make check`` and CI, and takes
about 90 CPU minutes. ``CROSSED_BENCHES`` and ``CROSSED_CORNERS`` pick a subset.

signoff clears a bench's folder on every run, so the target keeps each printout in
``build/crossed/BENCH.CORNER.log`` and the run's own logs in ``build/crossed/BENCH.CORNER/``.
signoff sim also exits non-zero when a row is missed. The target therefore counts a run as
run when its report ends and every row it prints was measured, and stops with a non-zero
status on any other run. At the end it prints the number of missed rows.

Results
-------

The figures come from ``signoff sim corners/crossed.toml BENCH --corner C`` on the
schematics (no layout is extracted), with the demux bench as it stands after the changes
below and the sampler with its two-instance input pairs. The ctle, rl and phase benches load
``samp_master`` as well, and every run in the tables was made after its last change. Rows
not named were met. CPU time is each bench's own ``cpu_s``.

==========  ========================  ========================  ========================  ========================
bench       ss_cold_high              ff_hot_low                ss_fast_rc                ff_slow_rc
==========  ========================  ========================  ========================  ========================
ctle        met                       met                       met                       met
rl          met                       met                       met                       met
sampler     lv_sampler 1.335 V        met                       no value, no operating    trim_low -23.4 mV,
                                                                point                     trim_high 21.8 mV
phase       met                       met                       met                       met
demux       lv_demux 1.499 V          met                       no value, the CMOS        lv_demux 1.425 V
                                                                clock stops
==========  ========================  ========================  ========================  ========================

=========================  ============  ============  ============  ============
figure                     ss_cold_high  ff_hot_low    ss_fast_rc    ff_slow_rc
=========================  ============  ============  ============  ============
ctle_linear, dB            1.63          1.59          3.04          0.43
rl_db                      12.67         12.80         12.55         12.89
trim_min_mv                -25.3         -28.2         no value      -23.4
trim_max_mv                23.6          26.3          no value      21.8
trim_step_mv               1.73          1.89          no value      1.34
capture_setup, ps          73.7          73.8          73.8          73.7
capture_hold, ps           42.5          51.2          51.3          42.5
demux errors / bits        0 / 128       0 / 128       no value      0 / 128
demux CML setup, ps        76.4          73.1          no value      70.1
demux CML hold, ps         61.2          67.2          no value      70.5
demux CMOS setup, ps       210.8         191.3         no value      135.7
demux CMOS hold, ps        227.6         257.4         no value      303.1
VCE peak, V (bench)        1.593 demux   1.417 demux   1.395 phase   1.539 demux
lv peak, V (bench)         1.499 demux   1.274 demux   1.141 phase   1.425 demux
=========================  ============  ============  ============  ============

=========  ============  ==========  ==========  ==========
CPU s      ss_cold_high  ff_hot_low  ss_fast_rc  ff_slow_rc
=========  ============  ==========  ==========  ==========
ctle       195           303         178         177
rl         24            36          28          23
sampler    571           522         804 ¹       557
phase      187           210         268         180
demux      413           408         90 ¹        319
=========  ============  ==========  ==========  ==========

¹ Until the bench stopped.

The demux bench at ss_cold_high and ff_hot_low spends 56 to 70 CPU s on its first, failed
attempt at the crossing deck (see below), so it runs over the 5 CPU minutes a bench is allowed.

Demux bench
-----------

The first runs of the demux bench stopped at three crossed corners before any figure.
Hand runs of the crossing deck, with the bench's own decks written to a run folder, gave
three separate causes.

- At ss_cold_high no operating point of the crossing deck converged under KLU. Dynamic
  and true gmin stepping and source stepping all failed. The default solver converged the
  same deck after true gmin stepping, in 40 CPU s.
- At ff_hot_low the operating point converged, and the transient stopped 25 ps in with
  "Timestep too small" on an HBT of the bias block, under either solver. A 2 ps maximum
  step, in place of 5 ps, carried the deck past that point and to its end.
- At ff_slow_rc the deck ran, and the bench refused it because the converted call stream
  q0 had edges in one direction only. Its one rising edge of the window came at 3.33 ns
  and converted after the end of the 3.4 ns run. The bench had asked every converted
  stream for both directions, although only the data demux on r0 serves as a source of the
  CMOS decks.

``benches/demux.py`` now runs a deck once more without KLU when gmin and source stepping
both failed, and once more with a 2 ps maximum step when it stopped on "Timestep too
small", at most once for each change. The log of every failed attempt stays in the run
folder, and its CPU time counts in ``cpu_s``. A deck that runs at its first attempt is not
changed, as every deck did at the four locked corners in the runs behind
``demux-capture-margins.rst``. The call streams are still timed at the CMOS first stage, and
only the reference streams give launch times. After these changes the bench runs to the end
at ss_cold_high, ff_hot_low and ff_slow_rc, with the figures above. Rerun at tt with
``signoff sim signoff/sawrex.toml demux --corner tt``, it gave every figure as before them.

At ss_fast_rc the bench still stops, and the cause lies in the circuit. The CMOS clock never
reaches the first stages of ``cmos_demux8``. A hand run of the crossing deck to 2.4 ns, which
probed the clock converter and the CMOS clock path, gave these levels and high times, each
high time at the midpoint of the node's own swing.

=============================================  ===========  ==========
node                                           ss_fast_rc   ss
=============================================  ===========  ==========
converter collectors, swing                    200 mV       242 mV
comparator output ``dp``, range                0.23-0.85 V  0.20-0.95 V
converted clock ``ckc``, high                  162 ps       216 ps
``cmos_div8`` output ``ckd``, range            0-0.61 V     0-1.01 V
first-stage clock ``cks``, range               0 V          0-0.96 V
=============================================  ===========  ==========

The tail of ``cml2cmos`` is set from the 0.1 mA reference and does not follow the resistor
corner, so its collector swing falls with the rppd sheet resistance, by about a fifth from
wcs to bcs. The comparator then leaves its output short of the rails. The first output
inverter, with a PMOS twice its NMOS, pulls low only while ``dp`` stays above its
threshold, so the converted clock is high for only 162 ps. The drivers of ``cmos_div8``
turn that into a runt, and the divider and the shift registers stop. At ss the same path
works, but its first-stage clock peaks at only 0.96 V on 1.14 V.

Four changes were tried in ``cml2cmos``, each by the same probe run at ss_fast_rc and at
ss with the other blocks as they are.

==  ==========================================  ==========================  ==========================
#   change                                      ss_fast_rc                  ss
==  ==========================================  ==========================  ==========================
1   output inverter PMOS 2 um to 1.2 um         ckc 243 ps, cks full        ckc 279 ps, the low phase
                                                swing, 249 ps               of ``ckd`` a runt, cks
                                                                            stuck at 0.54-1.16 V
2   output inverter PMOS 2 um to 1.6 um         ckc 192 ps, cks stays       ckc 240 ps, cks full swing,
                                                below 0.17 V                252 ps
3   collector loads 520 to 620 ohm              ckc 203 ps, cks reaches     transient stopped on
                                                0.83 V only                 "Timestep too small"
4   output inverter PMOS 2 um to 1.4 um         ckc 213 ps, cks 0-1.03 V,   ckc 256 ps, cks full swing,
                                                161 ps                      323 ps
==  ==========================================  ==========================  ==========================

Change 4 was then put in ``cml2cmos`` and run through the whole bench (``signoff sim``,
schematic). At ss_fast_rc the bench ran to the end with 0 errors in 128 bits and every
capture margin met (CML 78.7 / 56.5 ps, CMOS 263.4 / 144.1 ps setup / hold), and at ff it
kept every row it had met (CMOS 112.3 / 341.1 ps). At ss it failed. The first CMOS stage
took 1 of its 4 captures wrong in the crossing deck, and in the first-stage search passes and
failures alternated over the distances from -37 to 90 ps, so the bench found no requirement.
No run has isolated why. The probe run had shown the first-stage clock at ss high for 323 ps
of its 500 ps. Change 4 was taken out, and ``cml2cmos`` is as it was.

The converted clock has a window of some tens of picoseconds, and the resistor corner moves
it by about as much. A clock converter whose output duty cycle does not depend on the
comparator's swing, for example one that sets and resets a latch from its two outputs, is
the change left to try. Row ``lv_demux`` is missed at ss_cold_high and ff_slow_rc as at the
locked corners (``demux-cmos-stress.rst``), and met at ff_hot_low, whose 1.14 V supply leaves
more room.

Sampler
-------

At ss_cold_high the sampler bench misses ``lv_sampler`` by 15 mV. Its stress probes name
the outputs of two trim bit inverters in ``samp_master``, ``b2`` at 1.335 V and ``b4`` at
1.331 V against ground on a 1.26 V supply, over the transients that jump from code +15 to
-16 and back. The trim range and step are met there.

At ff_slow_rc the trim range falls short at both ends, -23.4 and +21.8 mV against -24 and
+22.5 mV, with a step of 1.34 mV. At ff_hot_low every sampler row is met, and the step of
1.89 mV lies 0.06 mV under its upper limit.

At ss_fast_rc the bench stops at its first operating point, where dynamic gmin, true gmin
and source stepping all fail and the step then fails on an HBT of the clock buffer. Hand
runs of the same circuit, operating point only, failed the same way with the default solver,
with KLU, with ``gmin=1e-10``, and with nodesets for vbh and vgn from the bias block alone
and a 1 Gohm shunt on every node.

The first runs at ss_cold_high and ff_hot_low were made on the previous ``samp_master``, with
single input devices and a 5.6 uA trim unit, and gave a trim range of -18.4 / +17.3 mV and
-21.0 / +19.7 mV. The figures above are from the present design. Nothing was changed in the
sampler from these runs.

Skewed supplies
---------------

The ctle and sampler benches ran once at each of the four skews, with ``signoff sim CONFIG
BENCH --corner C`` on configurations that add one or two of these corners to
``signoff/sawrex.toml`` (2026-12-21, schematics, beside other simulations). The runs at
skew_vcc_high and ff_cold_vcc_low used the sampler bench before its run count was trimmed,
which leaves its figures unchanged.

=========================  ===============  ===============  ===============  =================  =============
figure                     skew_vcc_high    skew_vcc_low     ff_cold_vcc_low  ff_hot_vcc_high    limit
=========================  ===============  ===============  ===============  =================  =============
ctle_linear, dB            1.53             1.37             1.94             1.67               at least 0
ctle VCE / lv peak, V      1.384 / 1.141    1.383 / 1.261    1.336 / 1.261    1.454 / 1.141      1.6 / 1.32
ctle CPU, s                322              192              157              141
trim_min_mv                -25.2            -26.2            -27.9            -27.0              at most -24
trim_max_mv                23.5             24.4             25.8             25.2               at least 22.5
trim_step_mv               1.64             1.73             **2.03**         1.86               1.05 to 1.95
sampler swing, mV          294              281              204              290
sampler VCE / lv peak, V   1.581 / 1.212    1.332 / 1.311    1.299 / 1.299    **1.654** / 1.193  1.6 / 1.32
sampler CPU, s             472              338              284              343
=========================  ===============  ===============  ===============  =================  =============

Every ctle row is met at the four skews. At ff_cold_vcc_low the trim step is 2.03 mV, over
its 1.95 mV limit, while the range and the stress rows are met. The latch swing there is the
smallest of every run (204 mV, against 216 mV at ff). No run isolated the cause.

At ff_hot_vcc_high the sampler bench misses ``vce_sampler`` with 1.654 V, on the HBTs of
collectors c3 and c4 of an ``ed_decoder`` that the bench hangs on the sampler as a load.
The demux crossed run at the same corner found 1.660 V on an HBT of an early/late decoder
of ``phase_decision`` and 1.652 V on a ``cml_div2`` tail
(``doc/notes/demux-skewed-supplies.rst``). The locked ff corner runs at 0 °C, and
ff_hot_low at 2.375 V, so no corner before reached fast HBTs at 105 °C with the 2.5 V supply
high. The decoder has not been changed, and the rows stand in ``signoff/pending``.

Demux at ss_fast_rc with the folded converter
---------------------------------------------

With the clock converter that folds its pair currents into the 1.2 V domain, the demux bench
at ss_fast_rc (``signoff sim corners/crossed.toml demux --corner ss_fast_rc``, 2026-12-21,
schematic, 220 CPU s) no longer stops: the divider counts, and every CML and CMOS capture
margin, the VCE row (1.395 V) and the lv row (1.315 V) are met. The converted clock is high
for 201 ps, though, and the CMOS 1:8 demux gives 93 errors in 128 bits. The runs of
``doc/notes/demux-skewed-supplies.rst`` found the CMOS chain's errors moving with that high
time, with 0 errors near 218 to 222 ps at ss and ss_cold, so the row stands in
``signoff/pending``. No run has yet isolated the race.

Thin margins
------------

``ctle_linear`` keeps only 0.43 dB at ff_slow_rc, against 1.07 dB at the worst locked corner.
``vce_demux`` reaches 1.593 V at ss_cold_high, on the input pair of the clock converter,
7 mV under its limit.
