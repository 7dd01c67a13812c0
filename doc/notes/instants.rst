Sampling instants bench
=======================

The instants bench (``benches/instants.py``) finds the sampling instant of each of the
eight samplers and judges how far the instants stray from the 31.25 ps grid. Its slice
run holds the whole CML section of the slice as ``rx_cml`` wires it: the front end with
ctle2 at boost 0, the sampler bank with its drawn front (or the schematic, until the
layout key is set), the four second clock buffers with the dummy loads that even them
out, the phase decision, ``cml_div2`` with its five 1:2 demuxes and the eleven
converters. The converters' CMOS outputs are left open, because no 4 GHz clock runs
there. The four bench clock pairs come through 50 ohm with 20 ps edges and 300 mV of
swing, pair k lagging pair 0 by k x 31.25 ps (rotator code 0). The data reach the pads
from 50 ohm a side with 20 ps edges and 800 mVppd, every trim is at code 0 and MUTE is
low.

The bank run (``python3 -m benches.instants bank``, bench ``instants`` of
``signoff/bank.toml``) holds ``samp_bank_front`` alone with its eight slaves as loads and
the bias block. Its data come from 50 ohm a side straight into the bank's bases, at
ctle2's output level (VCC - 0.15 V) with 500 mVppd.

You run the slice at one corner with::

    signoff sim signoff/sawrex.toml instants --corner tt

and the bank with ``signoff sim signoff/bank.toml instants --corner tt``. Add
``--schematic`` for the schematic front.

Measurement
-----------

Each sampler's instant is its 50% point: the data edge time at which its decision flips.
The bench finds all eight in one transient. Every sampler has its own slot for its data
edge, 156.25 ps after the one before, so slot i falls on the clock edge of sampler 5i mod
8. Each measured edge rises and the data fall again half a slot later, and three lead
pulses go before the first edge. From one slot to the next the edge moves 0.75 ps later
against its sampler's clock crossing, so it walks over all eight samplers in a round of
eight slots, and two rounds (16 slots, 11.25 ps) cover -3.8 to +7.4 ps after the bench
clock crossing. Against the source the instants lie about 2.4 ps after the clock
crossing at tt, -1.7 ps at ss and 5.3 ps at ff, because the front end's delay changes by
7 ps over the corners. Because the step is the same from every slot to the next, every measured
edge has the same history. The run is 3.2 ns long.

The margin of a slot is the master's differential output read after its buffered clock
crossing, early in its regeneration. The read delay is the first one at which the largest
margin of the walk reaches half of the largest it reaches within 60 ps of the crossing
(16.5 ps at tt, 19 ps at ss_cold and 20.5 ps at ss), but not before 12 ps. The margin
falls with the edge time and saturates on both sides, and the eight samplers share its
shape, so one least-squares fit over all sixteen margins gives the shared curve (a tanh
with an amplitude, a width and a skew of its two levels) and the eight shifts of it, which
are the instants. An instant within 0.5 ps of the walk's ends fails the bench, and so
does a fit that misses the margins by more than 3% of the largest one. Each slot is
referred to the bank input by the delay from its source edge to the data's zero crossing
at the bank input.

Two checks guard the reading. Every slave decision, read 150 ps after its clock crossing,
must agree with the sign of its master's margin wherever that margin is 30 mV or more, and
a slave may stay undecided only below that. The instants are found a second time from
margins read 4 ps later, and no instant may move by more than 0.375 ps. That is the
bench's stated resolution, the bracket of the bisection below, an eighth of the 3 ps
limit. The synthetic walks of ``tests/test_instants.py`` find their instants to 0.02 ps,
and the runs below hold the spacings to about 0.1 ps and the common delay to about
0.3 ps.

Bisection
~~~~~~~~~

``python3 -m benches.instants slice --bisect`` (or ``bank --bisect``) bisects every
instant instead, as the bench did before the walk: one transient of 1.95 ns a step, all
eight samplers together, six halvings of a 24 ps window around 2 ps after the clock
crossing, which leave a 0.375 ps bracket. A sampler's decision is read from its slave
output 150 ps after its clock crossing, and an output within 100 mV of zero fails the
run. The instant is the middle of the bracket, moved to the bank input by the delay from
the source to the data's zero crossing at the bank input in the last run. Both ends of
every bracket must come from a run, so a sampler whose bracket still touches the window's
end is undecided and fails. Signoff never runs it. It costs six operating points and
11.7 ns of transient against one and 3.2 ns.

Operating point
~~~~~~~~~~~~~~~

The clocks are balanced for the operating point: both sides of every pair sit at their
mid level and start with a half-swing edge. The operating point comes from a run of its
own under KLU with a 1 Mohm shunt on every node, and the deck holds every node there with
``.ic`` for its own operating point, under the shared 10 Mohm solver line. This start is
tried first, and the older ones follow only where it fails: balanced clocks under the
default solver, static clocks under KLU and static clocks under the default solver. The
bench prints ``balanced_start``, ``klu`` and ``held_start``.

With d_k the delay of sampler k's instant after its own clock crossing, the bench prints
the figures below. S7 is followed by S0 one clock period later.

======================  ==========================================================
figure                  meaning
======================  ==========================================================
instantK_ps             instant of sampler K after sampler 0's, K x 31.25 + dK - d0
deviationK_ps           instantK_ps less K x 31.25 ps
spacingK_ps             instant of sampler K+1 (S0 of the next period for K = 7) less K's
spacing_error_ps        largest distance of the eight spacings from 31.25 ps
worst_pair              K of that spacing
position_error_ps       largest distance of dK from the mean of the eight
clock_to_instant_ps     mean of dK, from the bench source to the data at the bank input
bufferK_ps              differential crossing of clock buffer K's output after its source
secondK_ps              the same for the second buffer of pair K (slice only)
read_delay_ps           delay after the buffered clock crossing at which the walk read its margins
read_shift_ps           largest move of an instant read 4 ps later
rounds                  rounds of eight slots in the walk
steps                   transients that measured the instants (1, or 6 for the bisection)
balanced_start          1 when the clocks were balanced for the operating point
klu, held_start         1 for KLU, and for the operating point held from a run of its own
vce_peak_v, lv_peak_v   device stress peaks over every transient
deck_cpu_s, cpu_s       CPU of the ngspice runs and of the whole bench
======================  ==========================================================

Results
-------

The walk runs below were made on 2026-12-21 with ``signoff sim signoff/sawrex.toml
instants --corner C`` from the clone, one at a time, beside other workers' simulations
(load average 4 to 7 on 8 cores), at rotator code 0 with every trim at code 0, on the
extracted front (the drawn ``samp_bank_front`` from its Magic extraction, capacitance
only, every other cell as its schematic). Every run started from the held operating point
with balanced clocks under KLU. Spacing error, position error and clock to instant are in
ps, the worst pair is named by its two samplers, the stress peaks are VCE and lv in V, and
CPU is cpu_s, which includes the operating point alone (16 to 42 s).

=======  ========  =====  ========  ========  ==========  =========  =============  ===
corner   spacing   pair   position  clock to  read delay  read move  stress         CPU
=======  ========  =====  ========  ========  ==========  =========  =============  ===
tt       0.191     S2-S3  0.121     7.96      16.5        0.098      1.523 / 1.241  287
ss       0.116     S6-S7  0.116     7.75      20.5        0.132      1.458 / 1.185  378
ff       0.181     S1-S2  0.092     7.81      12.0        0.276      1.582 / 1.292  137
ss_cold  0.295     S2-S3  0.156     8.60      19.0        0.123      1.603 / 1.206  159
=======  ========  =====  ========  ========  ==========  =========  =============  ===

The bank alone (``signoff sim signoff/bank.toml instants --corner tt``, same date) gave a
spacing error of 0.208 ps (S2-S3), a position error of 0.128 ps, 6.87 ps from the clock
crossing to the instant, 0.230 ps of read move at a 12 ps read, 1.386 / 1.202 V of stress
and 87 CPU s, against 0.101 ps, 6.97 ps and 287 CPU s by bisection on an earlier
extraction. Its instants read at 14 to 20 ps lie within 0.15 ps of those at 12 ps in
their common delay, but their spacing error grows to 0.3 to 0.65 ps there, because each
sampler has only one margin near its instant and the later margins are compressed.

Every slice row met instant_spacing and lv_instants. At ss_cold vce_instants missed its 1.6 V
by 3 mV on a device of the converter of the clock output (``xcvc``), see
``doc/notes/instants-converter-vce.rst``. The data reached the bank input 4.8 to 5.5 ps
after the source at tt, 9.1 to 9.7 ps at ss, 2.4 to 2.8 ps at ff and 6.6 to 7.3 ps at
ss_cold. A run of the same walk at ss with a 0.55 ps step (-3.1 to +5.1 ps), read once the
largest margin reached 150 mV (36 ps after the crossing), gave 0.158 ps, 8.00 ps and
322 CPU s, and at ff that walk found every margin positive.

Walk against the bisection
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bisection ran once at tt and once at ss with the code of the walk's first runs, which
still took the older chain of starts (hand runs of ``signoff sim`` with the command's
``--bisect``, same date and netlist).

=======  ======  ========  ========  ========  =========  ======================
corner   run     spacing   position  clock to  CPU        start
=======  ======  ========  ========  ========  =========  ======================
tt       bisect  0.260     0.205     7.72      836        balanced, default
tt       walk    0.191     0.121     7.96      287        balanced, KLU, held
ss       bisect  0.884     0.448     7.63      883        static, KLU
ss       walk    0.116     0.116     7.75      378        balanced, KLU, held
=======  ======  ========  ========  ========  =========  ======================

=======  ==============================================  ==============================================
corner   delay after the clock crossing, S0 to S7, walk  walk less bisection, S0 to S7
=======  ==============================================  ==============================================
tt       8.01 7.99 7.84 8.03 7.96 7.98 7.96 7.92         +0.50 +0.21 +0.16 +0.28 +0.13 +0.24 +0.23 +0.16
ss       7.70 7.75 7.74 7.84 7.82 7.80 7.75 7.64         -0.38 -0.16 -0.10 -0.02 +0.29 +0.48 +0.47 +0.45
=======  ==============================================  ==============================================

At tt the walk puts the common delay 0.24 ps after the bisection and 0.33 ps after the
zeros of close pairs of bisection margins around each instant (0.375 ps apart, read 28 ps
after the buffered crossing), while its spacings follow those zeros to 0.1 ps. The
bisection's 0.26 ps spacing error is its own bracket: S0 flipped between 2.0 and 2.375 ps
and the seven others between 2.375 and 2.75 ps. Read 12 ps after the crossing, the same
walk would put every instant within 0.15 ps of the close pairs, but at ff such an early
read moves the instants by more than the resolution within 4 ps, so the read keeps to half
the swing. At ss the bisection found no balanced operating point and started from static
clocks, which puts S4 to S7 0.5 to 0.9 ps early (see below), so only S0 to S3 compare.
S1 to S3 lie within 0.17 ps of the bisection and S0 0.38 ps before it. An earlier walk
at ss, read 36 ps after the crossing, had put the common delay 0.25 ps later than this
one, so the walk's clock-to-instant delay holds to about 0.3 ps, while its spacings hold
to about 0.1 ps.

Bisection runs before the walk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below were made with ``signoff sim`` (the slice at ff by hand) at rotator code 0
with every trim at code 0, by bisection in eight steps. The slice runs took Magic's
netlist as it stands, and the bank runs the same netlist with its parallel sg13_lv
devices merged, which both configurations now name. Every row met instant_spacing,
vce_instants and lv_instants where it was run.

==========  =============  =============  ========  =====  ========  ========  =============  ====
run         corner, front  start          spacing   pair   position  clock to  stress         CPU
==========  =============  =============  ========  =====  ========  ========  =============  ====
slice       tt, schematic  balanced, KLU  0.068     S2-S3  0.049     3.51      1.512 / 1.248  669
slice       tt, extracted  balanced, KLU  0.095     S1-S2  0.074     7.47      1.515 / 1.247  1692
slice       ss, extracted  static, KLU    0.676     S7-S0  0.355     7.68      1.441 / 1.189  1771
slice       ff, extracted  static         1.451     S7-S0  0.786     7.40      1.568 / 1.295  2102
slice       ss_cold, ext.  balanced, KLU  0.231     S2-S3  0.124     8.00      1.591 / 1.211  1682
bank        tt, extracted  balanced, KLU  0.101     S4-S5  0.076     6.97      1.371 / 1.201  287
bank        ss, extracted  balanced, KLU  0.110     S4-S5  0.080     6.27      1.274 / 1.141  263
bank        ff, extracted  balanced, KLU  0.090     S7-S0  0.080     6.84      1.506 / 1.261  272
bank        ss_cold, ext.  balanced, KLU  0.091     S4-S5  0.082     7.23      1.260 / 1.141  299
==========  =============  =============  ========  =====  ========  ========  =============  ====

At ff on the extracted front the balanced start failed with and without KLU and the
static start with KLU, so the slice ran from static clocks without KLU at about 270 to 340
CPU s a step, and signoff stopped it at the bench's 30 minute limit after four of its
eight steps. The limit was then raised to 75 minutes. The ff row above comes from a hand run of the
same netlist and start (``--static``), which the bench's own order of starts also reaches.
Its worst pairs are again where the inverted samplers begin and end (S3-S4 at 29.85 ps
and S7-S0 at 32.70 ps), with S4 to S7 1.37 to 1.46 ps early, so most of its 1.45 ps is the
static start.

At ss the slice ran from static clocks, and its worst pairs are the two where the
inverted samplers begin and end (S3-S4 at 30.83 ps and S7-S0 at 31.93 ps), with S4 to S7
0.52 to 0.68 ps early. With balanced starts, at tt and ss_cold, no pattern stands out and
every spacing lies within 0.24 ps of 31.25 ps. The extracted front adds about 4 ps to
the clock-to-instant delay, and its buffered clocks cross 6.5 ps later than the
schematic's (15.5 against 9.0 ps after the bench source at tt). The second buffers of the slice still differ by 1.2 ps (pair 2
fastest, 20.4, 20.7, 19.5 and 20.6 ps for pairs 0 to 3 at tt), but no sampler instant
follows them.


Failures met on the way
-----------------------

**Static clocks at the operating point.** The first bank run at tt (schematic) held
every clock pair static for the operating point, with the p side low. Samplers S4 to S7,
which take their pair inverted, sampled 0.55 ps before S0 to S3, although all eight
buffered clocks crossed within 0.015 ps of one another, so the shift lies in the masters.
A static pair keeps the masters of one half tracking and those of the other half holding
for the operating point, so their steered devices start a few kelvin apart, and an Nx=1
npn13G2 (about 11 kK/W and 0.4 pJ/K in the kit's model) takes about 5 ns to even out,
longer than the 2 ns run. With both sides of every pair at their mid level for the
operating point, the same bank run put the inverted samplers level with the others,
which isolates the static start as the cause. The first slice run at tt, with static
clocks and the data toggling once a slot (see below), had put S4 to S7 0.4 to 1.0 ps early
and given a spacing error of 1.04 ps.

The balanced start finds no operating point for the extracted slice at ss: dynamic and
true gmin stepping, source stepping and the transient start all fail. A 5 mV differential
on each pair and the data held low failed the same way. With the default solver in place
of KLU both gmin steppings failed, and that run was stopped during source stepping. A
static start converges there after true gmin stepping. At ff on the extracted slice the
static start fails with KLU and converges without it, and the balanced start without KLU
failed gmin and source stepping before it was stopped in its transient start. The bench
therefore tries, for its first run, balanced clocks with KLU, balanced clocks without it,
static clocks with KLU and static clocks without it, and keeps the first start that finds an operating point for every run of that corner. It
prints ``balanced_start`` and ``klu``, and figures with ``balanced_start = 0`` carry the
split above. Its size at ff shows on the extracted bank, which finds both operating
points there: from static clocks (``--static``, a hand run) S4 to S7 decided 0.93 ps
early and the spacing error was 0.938 ps, against 0.090 ps from balanced clocks.

**One walk of fixed offsets.** The first walk gave every sampler the same three edge
offsets, -0.5, +2.0 and +4.5 ps after its clock crossing, one round each, and
interpolated each sampler's own margins read 20 ps after its buffered clock crossing
(``signoff sim``, tt, extracted front, 2026-12-21). Against a close pair of bisection
margins around each instant it read 0.12 to 0.22 ps late, with S0 latest. S0's slot is
the first of each round, so its edge followed one 2.5 ps earlier and its low level lasted
2.5 ps longer than the others'. The walk now steps the edge by the same amount from every
slot to the next. At ss the bisection then put the instants 1.0 to 1.75 ps before the
clock crossing, outside that walk, and at ff the first stepped walk (-3.1 to +5.1 ps)
found every margin positive, so its instants lie beyond +5.1 ps. The data reach the bank
input 5.2 ps after the source at tt, 9.5 ps at ss and 2.6 ps at ff, which moves the
instants by that much against the source.

**Read time.** Read 16 ps after the buffered clock crossing, the first walk's margins gave
zeros within 0.05 ps of the close pairs at tt, and 12 ps and 20 ps gave 0.15 ps early and
late. At ss (first stepped walk, three rounds of 0.375 ps) the margins 16 ps after the
crossing were still -13 to +13 mV near the instants, and the margin of S1 in round 1 went
on turning until 24 ps, against its slave's decision. Waiting until the largest margin
reached 150 mV read at 36 ps at ss, but at ff the margins saturate near 155 mV, and read
at 26.5 ps there the spacing error came out at 1.22 ps with S1, S4 and S6 0.6 to 1 ps
early, against 0.13 ps read at 9 ps. The read now waits for half the largest margin,
but at least 12 ps: the bank alone (``signoff sim signoff/bank.toml instants --corner
tt``) reached half its swing before 8 ps, and read there its instants moved by 0.445 ps
within 4 ps and lay 0.5 ps before those read at 14 to 20 ps.

**Fits.** A quadratic through each sampler's own three margins, and a shared curve drawn
as a cubic or a monotone spline through the other seven samplers' margins, missed known
instants of synthetic two-round walks by 0.1 to 1 ps, because each sampler has only one
margin within about 3 ps of its instant. One fit of a shared tanh curve with eight shifts
finds them to 0.02 ps, and on the three-round ss run it moved no instant by more than
0.1 ps when only two of the rounds were given to it.

**Operating point of the walk.** Nodesets from the operating point alone under KLU with
a 1 Mohm shunt did not help the deck: at ss it went through dynamic and true gmin stepping
into source stepping, and that run was stopped after 7 CPU minutes. Held with ``.ic`` at
the same voltages, the deck finds its own operating point through dynamic gmin stepping.

**Edge direction.** The first layout toggled the data once a slot, so the four data
samplers all saw rising edges and the four edge samplers falling ones. In the bank run at
tt (schematic, balanced clocks) the edge samplers then decided 0.38 ps after the data
samplers. An input offset common to the masters would do this, because it moves the 50%
points of rising and falling edges apart, but no run isolated the cause. Every measured
edge now rises, so such an offset moves all eight instants alike, and the slice at tt
(schematic, balanced clocks) shows no split between data and edge samplers.

**Edge times.** The first runs wrote the PWL times with four decimals, which rounds an
edge after 1 ns to 0.1 ps, more than the bisection's last steps. The bench writes them to
1 fs.

**Time step.** The bench runs with a 2 ps maximum step. Against 1 ps, one slice run at tt
moved every clock and data crossing by 0.50 ps and 0.04 ps, the same for all eight to
within 0.01 ps. With 5 ps the crossings moved by 0.16 to 0.36 ps from edge to edge, too
much for a sub-picosecond figure.

**Run time.** Each step of the bisection repeats the operating point and 1.95 ns of
transient of the whole CML section. On the extracted front the bisection took 836 CPU s
at tt (a failed KLU start, 71 s, then balanced clocks under the default solver, 115 to
131 s a step) and 883 CPU s at ss (two failed balanced starts, 63 and 145 s, then static
clocks under KLU, 106 to 111 s a step), against 300 s. The first layout, with a clock
period and a spacing between edges (3.1 ns a run), took 80 to 110 s a step on the
schematic, and the 156.25 ps slots cut the run to 1.95 ns. The walk needs one operating
point and 3.2 ns. A three-round walk (4.45 ns) took 354 CPU s at ss with its operating
point held, plus 33 s for the operating point alone, so the walk was cut to two rounds.

Start at ss with the folded converter
-------------------------------------

With the clock converter that folds its pair currents into the 1.2 V domain, the
operating point alone at ss failed under KLU with the 1 Mohm shunt, on the bias block's
first HBT. In the clean-clone ``.ci/run`` of 159842e (2026-12-21) the bench then tried
the default solver, which failed after most of the run's time, and balanced clocks
without KLU, which failed too, and it ended on static clocks under KLU. That run met
``instant_spacing`` with 0.838 ps (S7 to S0) and took 1354 CPU s. A static start is known
to put S4 to S7 early by 0.5 to 1.5 ps (finding D3 of ``doc/design_review.rst``), so this
figure holds that offset as well. At tt,
ff and ss_cold the held start still serves.

An operating point under KLU with a 100 kohm shunt on every node converged at ss in about
30 CPU s, where 1 Mohm and 10 Mohm failed, but a 1 Mohm run with nodesets from it still
failed. Used directly as the held start it left no master margin reaching 100 mV within
60 ps of its clock crossing, at ss and at tt alike (hand runs of ``signoff sim
signoff/sawrex.toml instants``, 2026-12-21), so the shunt had moved the held state too far
and the change was taken out. The ss start stays open in ``signoff/pending``.

With the default-solver attempt of the operating point alone left out of the held start,
a failed KLU run (47 CPU s at ss) goes straight to the next start. In ``signoff sim
signoff/sawrex.toml instants --corner ss`` on the extracted front (2026-12-21), balanced
clocks without KLU then failed in the transient's operating point with NaN on the clock
inputs after 366 CPU s, and static clocks under KLU ran the walk: 0.838 ps (S7 to S0), as
in the CI run, in 618 CPU s against 1354. Balanced clocks without KLU are kept as the
second start, because they served at tt before the held start existed.

