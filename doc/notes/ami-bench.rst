IBIS-AMI bench
==============

The ami bench (``benches/ami.py``, ``make ami CORNER=tt``) holds the IBIS and AMI models
against the transistors at tt, ss and ff, the corners that the IBIS file carries. You run
it at one corner, and ``make models`` runs it at all three and writes ``ibis/sawrex.ibs``
and ``ami/sawrex_rx.ami`` from what it measured.

How it runs
-----------

At its corner the bench first runs its block decks in two processes: the model's sampler
block bench in one, and in the other the front-end ac at every boost code, the receiver
pin's runs of ``ibis/pin.py`` and the demux bench's latency deck
(``model.link.latency_run``). From these it builds the model's link, which picks the
boost, and it writes ``models.json`` in its folder. That file holds the pin figures, one
CTLE fit a boost code from the pads to the sampler inputs (``ami.write_ami.ctle_fits``),
the sampler figures and the loop latency in CLK250 cycles. A fit that lies more than 1 dB
off its own run from 10 MHz to 40 GHz stops the bench.

The bench then checks its corner's column of the committed IBIS and AMI files against
``models.json`` with the writers' own checkers. A stale file stops the bench with a
non-zero status after ``models.json`` is written, so that ``make models`` can still
collect the figures.

With current files, the library is built from source into the bench's folder beside
copies of the two files, and two steps run side by side:

- pyibis-ami reads the IBIS file, and the receiver pin's C_comp and input resistance are
  taken from its parsed model at the corner's column. The resistance is the slope of the
  two clamp tables where their sum draws no current. The channel is the scikit-rf network
  behind ``channel/channel.sp``, driven from 50 ohm a side with the 200 fF transmitter pad
  and loaded by the two pins. ``AMI_Init`` gets its impulse response at 32 samples a UI,
  and ``AMI_GetWave`` gets the PRBS7 waveform at the pad (800 mVppd into 100 ohm, 20 ps
  edges, three periods) at the boost that the model picked.
- The front-end eye deck runs the lane's bench transmitter, its sized pad with ESD and
  the 100 nF coupling capacitors through ``channel/channel.sp`` into rx_term, ctle1 and
  ctle2, loaded by the sampler bank front (extracted, as in the lane) and the bank's
  20 fF input trunk. It holds no CMOS and no demux, and the masters drive no slaves.

Both eyes are read the way the lane reads its own: the best lag of the waveform against
the bits on a grid of whole UIs, then ``benches.measure.eye_opening`` from one UI before
to one UI after it in 0.25 ps steps. The deck is judged from 16 UI after the link's delay,
which leaves 127 bits or more, and the AMI output over its last two periods.

Figures
-------

========================== ===============================================================
figure                     meaning
========================== ===============================================================
``ami_height_mv``          AMI eye height at the sampler inputs
``ami_width_ui``           AMI eye width
``eye_height_mv``          transistor eye height at the sampler inputs, front-end deck
``eye_width_ui``           transistor eye width
``height_err_pct``         AMI height against the transistor height, in % of the latter
``width_err_pct``          AMI width against the transistor width, in % of the latter
``vce_peak_v``             peak VCE of every npn13G2 over the front-end deck
``lv_peak_v``              peak across any two terminals of every sg13_lv device, same deck
``cpu_s``                  CPU time of the whole bench and every process it ran
========================== ===============================================================

Rows ami_eye_height and ami_eye_width hold both errors to 20% at tt, ss and ff.

Sampler clocks of the eye deck
------------------------------

The first deck drove the bank front's clocks from the lane's four running 4 GHz pairs. At
tt and boost 2 it stopped with "Timestep too small" at 8.67 ns on the bias block's
xbias.xq1, after 135 CPU s of the 12 ns run. The runs did not isolate a cause. The deck now
holds every clock pair still through 50 ohm at one polarity, as the front-end ac does, so
that half the masters track and half hold. It then ran to the end at tt, ss and ff, and
its eyes lie close to the lane's own at the same boost (runs of ``benches/ami.py --boost``
by hand, 191 UI, extracted bank front):

====== ===== ============================== ============================== ===========
corner boost front-end deck, mV / UI        lane (README), mV / UI         deck CPU, s
====== ===== ============================== ============================== ===========
tt     2     104.8 / 0.846                  106.6 / 0.846                  117
ss     2     116.8 / 0.784                  119.3 / 0.789                  98
ff     4     110.4 / 0.825                  111.5 / 0.833                  107
====== ===== ============================== ============================== ===========

Note that the held clocks leave out the masters' kickback, which the lane's eye holds.

Results
-------

The three corners below are the runs of ``make ami`` on 2026-12-21, after ``make models``
had written both files, and each run found its column of both files current. The deck
ran on the extracted bank front, and every other block is its schematic. The model's
noise-free eye comes from the bench's own block runs.

================================ ============== ============== ==============
figure                           tt             ss             ff
================================ ============== ============== ==============
boost the model picks            2              2              4
AMI eye, mV / UI                 118.8 / 0.880  131.3 / 0.810  116.9 / 0.830
front-end deck eye, mV / UI      104.6 / 0.844  116.7 / 0.784  110.4 / 0.825
height / width error, %          13.5 / 4.3     12.4 / 3.3     5.8 / 0.6
model's noise-free eye, mV / UI  115.0 / 0.860  127.6 / 0.795  114.9 / 0.838
receiver pin, fF / ohm           179.8 / 49.8   193.5 / 70.0   170.1 / 39.7
worst CTLE fit, dB               0.79           0.86           0.82
latency, ns / CLK250 cycles      4.888 / 2      5.102 / 2      4.758 / 2
peak VCE / lv, V                 1.361 / 1.200  1.330 / 1.140  1.496 / 1.260
deck / whole bench CPU, s        89 / 597       87 / 623       104 / 597
================================ ============== ============== ==============

The AMI eye stands above the deck's at every corner, and by more than the model's eye
does. Both models are linear. They differ at the receiver pin, where the AMI channel ends
in the IBIS file's C_comp and input resistance and the model takes the front end's own
response to an incident wave, and in the CTLE fit, which lies up to 0.86 dB off its run.
The runs did not isolate how much of the gap to the deck each of these is, or how much
is the front end's compression.

Run time
--------

The bench is allowed 300 CPU s a corner and took 597 to 623 s, beside the other members'
simulations. The sampler block bench alone took 284 to 346 s, the front-end ac 86 to
102 s, the latency deck 74 to 84 s, the pin deck 1 to 8 s, and the front-end eye deck 87
to 104 s.
