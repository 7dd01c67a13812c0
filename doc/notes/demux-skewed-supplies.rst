Demux at skewed supplies
========================

The specification lets VCC (2.5 V) and VDD (1.2 V) each sit 5% either way on their own, so
VCC can be at 2.625 V while VDD is at 1.14 V, and the reverse. The four locked corners move
both supplies together. ``signoff/supplies.toml`` runs the demux bench at one corner of each
skew, and ``corners/crossed.toml`` holds the same two corners for ``make crossed``.

Converter
---------

``cml2cmos`` takes CML data or the 2 GHz divider clock on an npn13G2 pair with a 0.4 mA tail.
Each collector node is fed 0.4 mA from VCC through 700 ohm, and an hv PMOS common gate
passes what the HBT leaves of it into a small diode-connected sg13_lv NMOS. Its drain current
swings between about 0.15 and 0.4 mA as the pair switches, and this current is all that
reaches the 1.2 V side. The common gates take vbp from a quarter-size replica of one fold
branch at the 0.1 mA unit, so vbp follows VCC and the fold current does not.

On the 1.2 V side, each diode current is copied twice its size: the NMOS copy of the
``cn`` branch sinks from ``dp``, and the copy of the ``cp`` branch goes through a PMOS mirror
and sources into ``dp``. ``dp`` then drives two inverters to the output. Every level on the
1.2 V side is a gate-source voltage of a diode or a rail, and no level follows VCC. The vgn
port is kept for the parent cells but no longer used inside.

=====================  ===========================================================
port                   use
=====================  ===========================================================
inp, inn               CML data (``cml_demux2`` levels) or the 2 GHz clock (``cml_div2``)
out                    CMOS output to a ``cmos_dff`` or the ``cmos_div8`` input
vbh                    HBT tail bias, 0.1 mA unit
vgn                    NMOS bias line, not used
vcc, vdd, vss          2.5 V, 1.2 V and ground
=====================  ===========================================================

Failure
-------

The previous converter took its comparator inputs from a resistive tap at 0.43 of each
collector, about 0.99 V at VCC 2.625 V, and compared them on an sg13_lv NMOS pair with a
PMOS mirror load on VDD, so its input level followed VCC and its drain level followed VDD.

The demux bench was run on that converter at ss, 105 °C, wcs passives and HBTs, with VCC
2.625 V and VDD 1.14 V (``signoff sim build/skews.toml demux --corner ss_hot_vcc_high``, a
scratch configuration that includes ``signoff/sawrex.toml``, 2026-12-21, schematic). It
stopped with "the converted clock has no complete period in the window". Every CML capture
was right, the converted clock ``ckc`` peaked at 0.64 V and the first-stage clock stayed
within 3 mV of ground. The crossing deck also put 1.612 V on the collector of the
converter's own tail source (``xcv8``, with data levels), over the 1.6 V limit.

A hand run of two converters alone, one on clock levels and one on data levels from ideal
sources, loaded by a ``cmos_dff`` each (schematic, 2026-12-21), gave the same picture. At that
corner the tap sat at 0.88 to 1.08 V, the comparator output ``dp`` reached only 0.80 V and the
converted clock peaked at 0.72 V. At tt the same run gave a full clock, high for 248 of
500 ps. The runs show the pair's output collapsing when VCC rises over VDD, and they do not
isolate the cause further. Versions 3 and later below, whose comparator levels do not follow
VCC, gave a full clock at that corner.

Attempts
--------

Each version was first tried in the hand run above, with the clock high time taken at
VDD/2 (the previous design gave 223 ps at ss_cold, 216 ps at ss, 248 ps at tt and 268 ps at
ff there).

==  ==========================================  =========  ============  ============
#   version                                     tt         ss_cold       ss, 105 °C,
                                                                         2.625/1.14 V
==  ==========================================  =========  ============  ============
1   fold, 8 um diodes, first inverter 1/2 um    211 ps     peak 0.51 V   120 ps
2   as 1 with 4 um diodes and copies of 8 um    199 ps     130 ps        134 ps
3   as 2 with a 2/2 um first inverter           237 ps     204 ps        211 ps
4   as 3 with 450 ohm over the tail source      237 ps     204 ps        211 ps
==  ==========================================  =========  ============  ============

Version 1 was slow on its rising edge, because ``dp`` rises through one mirror more than it
falls, and at ss_cold its clock did not get past 0.51 V. Smaller diodes with copies of twice
their width, and a lower threshold in the first inverter, brought the high time back near
half the period. The larger drop over the tail source of version 4 took its VCE with data
levels at 2.625 V and 105 °C from 1.598 to 1.537 V in the hand run, and leaves 0.29 V across
it with clock levels at ss_cold.

Version 4 then ran through the demux bench (``signoff sim signoff/sawrex.toml demux --corner
C``, schematic, 2026-12-21). It met every row but ``lv_demux`` at tt, ss and ff, and at the
failing skew above, but at ss_cold the CMOS chain failed. The output stage was then changed
alone, and each change run at ss_cold first.

==  ====================  ===============  =============================================
#   first inverter NMOS,  clock high,      demux bench
    PMOS mirror           ss_cold / ss
==  ====================  ===============  =============================================
4   2 um, 16 um           206.3 / 214.7    ss_cold: 97 errors in 128 bits, and the first
                          ps               CMOS stage took 1 of its 4 captures wrong in
                                           the crossing deck; ss: 0 errors
5   3 um, 16 um           231.0 ps / not   ss_cold: 2 errors, both in bit 0 of a word
                          run
6   4 um, 16 um           246.2 ps / not   ss_cold: 98 errors
                          run
7   2.5 um, 16 um         220.6 / 229.6    ss_cold: 0 errors, every row met but
                          ps               ``lv_demux``; ss: 1 error
8   4 um, 10 um           219.2 / 222.6    every locked corner: 0 errors, every row met
                          ps               but ``lv_demux`` (below)
==  ====================  ===============  =============================================

The CMOS deck of the bench holds the divider and the 1:8 demuxes alone, with the converted
clock as a source of the measured width and edges, so the converter reaches those errors only
through its clock. In that deck CLK250 rose 400 ps after the shift clock at ss with version 4
and 448 ps with version 7, and at ss_cold 372 ps with version 4, 425 ps with version 7,
449 ps with version 5 and 490 ps with version 6. Near 450 ps the word registers take their
bits close to the next shift, which matches the errors in bit 0 of a word. No run has
isolated the failure of version 4 at ss_cold.

With a 16 um mirror the high time grew from ss_cold to ss (by 9 ps in version 7), where the
previous design's shrank (223 to 216 ps in the hand run), so no first inverter kept both
corners in the range the CMOS chain takes. The 10 um mirror of version 8 gave 219 ps at ss
and 218 ps at ss_cold in the hand run (249 ps at tt and 265 ps at ff), and is the design.

Locked corners
--------------

The figures below are from ``signoff sim signoff/sawrex.toml demux --corner C`` on the
schematics, 2026-12-21, with the design as it stands, run one after the other beside other
simulations on the machine. The tap converter's figures are those of the README, from the
``.ci/run`` of commit e9efa68.

=============================  ==============  ==============  ==============  ==============
figure                         tt              ss              ff              ss_cold
=============================  ==============  ==============  ==============  ==============
errors / bits                  0 / 128         0 / 128         0 / 128         0 / 128
CML setup / hold, ps           73.6 / 65.7     78.5 / 55.5     71.8 / 71.1     76.4 / 60.8
CMOS setup / hold, ps          177.3 / 279.7   251.3 / 134.7   128.3 / 319.7   249.2 / 139.3
peak VCE, V                    1.468           1.366           1.552           1.521
peak lv, V                     1.395           1.335           1.423           1.367
tap converter's peak lv, V     1.396           1.327           1.426           1.365
converted clock high, ps       250.5           222.6           265.9           219.2
CPU, s                         283             331             257             212
=============================  ==============  ==============  ==============  ==============

Every row but ``lv_demux`` is met. The lv peak is on node d1 of ``cmos_div8`` at every
corner, as before (``demux-cmos-stress.rst``). It moved with the clock's high time in the
runs above: at ss it was 1.326 V with version 4 (214.7 ps), 1.335 V with version 8 and
1.340 V with version 7 (229.6 ps), so the design is 8 mV over the tap converter's figure at
ss and 2 mV at ss_cold. The peak VCE at ss_cold is on the converter's input pair with clock
levels.

At ss the crossing deck stopped 1.906 ns into its first attempt with "Timestep too small", on
an HBT of a clock buffer (version 4) or of the bias block (versions 7 and 8), and the bench
ran it again with a 2 ps maximum step. That first attempt costs 76 to 82 CPU s and takes the
bench past its 300 CPU s at ss. In the CMOS search at ss and ss_cold a setup test failed at
67 ps between passes at 53 and 83 ps, and at tt one failed at 42.5 ps between passes at 29.1
and 58.2 ps. The bench takes the requirement above the highest failure, so these setup
margins are lower bounds.

The lane loads each converter with a ``cmos_dff``. Run once at tt with the design as it
stands (``signoff sim signoff/sawrex.toml lane --corner tt``, 2026-12-21, schematics with
the extracted bank front), it gave 0 errors in 144 bits, an eye of 107.0 mVppd and 0.849 UI,
1.467 V peak VCE and 1.310 V peak lv, in 625 CPU s (368 s the lane deck). The energy was
15.9 pJ/bit, against 14.4 pJ/bit in the README's CI run. Each of the eleven converters now
draws 0.9 mA from VCC where it drew 0.4 mA, which accounts for about 0.9 pJ/bit of the rise.
The 1.2 V side was not broken down. The lane was not run at the other corners.

Skew corners
------------

To find the worst devices and temperature at each skew, the demux bench ran on the design as
it stands at the crossings below, from a scratch configuration in ``build/`` that includes
``signoff/sawrex.toml`` (``signoff sim build/skews.toml demux --corner C``, schematic,
2026-12-21). Passives and HBTs follow the MOS corner, as in the locked corners.

===============  ============  =============  =============  ==============  ======  =====  ======
devices          VCC / VDD, V  errors / bits  CML s / h, ps  CMOS s / h, ps  VCE, V  lv, V  CPU, s
===============  ============  =============  =============  ==============  ======  =====  ======
ss, wcs, 105 °C  2.625 / 1.14  0 / 128        75.5 / 56.4    253.0 / 132.8   1.596   1.335  317
ss, wcs, 0 °C    2.625 / 1.14  0 / 128        76.3 / 60.9    250.4 / 137.1   1.519   1.366  273
ff, bcs, 105 °C  2.625 / 1.14  0 / 128        72.8 / 67.5    172.3 / 276.8   1.660   1.272  260
ff, bcs, 0 °C    2.625 / 1.14  0 / 144        71.9 / 71.1    178.3 / 281.9   1.552   1.306  253
ss, wcs, 105 °C  2.375 / 1.26  0 / 128        78.4 / 55.5    204.3 / 238.9   1.366   1.447  232
ss, wcs, 0 °C    2.375 / 1.26  0 / 128        76.4 / 60.8    201.9 / 249.8   1.521   1.501  177
ff, bcs, 105 °C  2.375 / 1.26  0 / 128        73.0 / 67.3    124.9 / 313.0   1.411   1.399  321
ff, bcs, 0 °C    2.375 / 1.26  0 / 128        71.8 / 71.6    127.3 / 319.7   1.507   1.423  226
===============  ============  =============  =============  ==============  ======  =====  ======

With VCC high, slow devices at 105 °C gave the least CML and CMOS hold margins, and slow
devices at 0 °C the most lv. Fast devices at 105 °C missed ``vce_demux`` with 1.660 V, on
an HBT of an early/late decoder in ``phase_decision`` in the crossing deck and 1.652 V on a
tail of ``cml_div2`` in the ladder deck. That peak does not depend on VDD, and neither worst
pair is in the converter. With VCC low, slow devices at 105 °C gave the least CML hold
margin, slow devices at 0 °C the most lv (1.501 V), and fast devices the least CMOS setup
margin (125 ps at 105 °C, against 30). ``lv_demux`` was missed on node d1 of ``cmos_div8``
in six runs, as at the locked corners, and every other row was met in the other seven runs.

Both corners of ``signoff/supplies.toml`` are slow and hot, with wcs passives and HBTs,
where the tap converter stopped and the CML hold margins are least. Neither covers the VCE miss
of fast devices at 105 °C and VCC 2.625 V.

=============  =======  ========  ======
corner         vdd      vdd_lv    temp
=============  =======  ========  ======
skew_vcc_high  2.625 V  1.14 V    105 °C
skew_vcc_low   2.375 V  1.26 V    105 °C
=============  =======  ========  ======

``make supplies`` runs ``signoff run signoff/supplies.toml``, and ``make crossed`` runs every
block's bench at both skews with the other crossed corners. ``make demux`` checks that
``CORNER`` is a corner of ``CONFIG`` before it calls signoff, because signoff empties the
bench's last run before it refuses an unknown corner.

``signoff run signoff/supplies.toml`` (2026-12-21, schematic) ran both corners and gave the
same figures as the crossed run: every row met but ``lv_demux``, 1.335 V at skew_vcc_high
and 1.447 V at skew_vcc_low, both on node d1 of ``cmos_div8``. The two demux runs took 255
and 196 CPU s, and the verdict was SIGNOFF FAIL on that row alone.
