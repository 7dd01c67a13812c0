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
The eight samplers are bisected together, one transient a step. Every sampler has its
own slot for its data edge, 156.25 ps after the one before, so slot i falls on the clock
edge of sampler 5i mod 8. Each measured edge rises and the data fall again half a slot
later, so every edge has the same history, and three lead pulses give the first one the
same history too. A sampler's decision is read from its slave output 150 ps after its
clock crossing at the bench source. An output within 100 mV of zero at that time fails
the run.

The window spans 24 ps around the source edge time 2 ps after the sampler's clock
crossing. The runs below used eight halvings, which leave a 0.094 ps bracket. The bench
now takes six, which leave 0.375 ps, an eighth of the 3 ps limit, to save a quarter of
its CPU time. The instant is the middle of the bracket. Both ends of every bracket must come from a run, so a sampler whose bracket
still touches the window's end is undecided and fails the bench. The instant is then
moved to the bank input by the delay from the source to the data's zero crossing at the
bank input, measured on the last run for each edge.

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
balanced_start          1 when the clocks were balanced for the operating point
vce_peak_v, lv_peak_v   device stress peaks over every transient
deck_cpu_s, cpu_s       CPU of the ngspice runs and of the whole bench
======================  ==========================================================

Results
-------

The runs below were made with ``signoff sim`` (the slice at ff by hand) at rotator code 0
with every trim at code 0. "Extracted" means the drawn ``samp_bank_front`` from its Magic
extraction (capacitance only) with every other cell as its schematic. The slice runs took
Magic's netlist as it stands, and the bank runs the same netlist with its parallel sg13_lv
devices merged, which both configurations now name. Spacing error and position error are
in ps, the worst pair is named by its two samplers, the stress peaks are VCE and lv in V,
and CPU is cpu_s. Every row met instant_spacing, vce_instants and lv_instants where it was
run.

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
eight steps. The limit is now 75 minutes. The ff row above comes from a hand run of the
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

**Run time.** Each step of the slice run repeats the operating point (about 20 s on the
schematic at tt, with true gmin stepping) and 1.95 ns of transient of the whole CML
section. That is 669 CPU s at tt on the schematic and 1680 to 1770 CPU s a corner with the
extracted front, against 300 s. A start that fails adds 100 to 240 s. The bank run takes
263 to 299 s a corner. The first layout, with a clock period and a spacing between edges
(3.1 ns a run), took 80 to 110 s a step on the schematic, and the 156.25 ps slots cut the
run to 1.95 ns.
