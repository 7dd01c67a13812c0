Lane on the extracted sampler bank front
========================================

The sampler bank is split in two. ``samp_bank_front`` holds the eight master latches and
their eight clock buffers, which are drawn (``layout-bank.rst``), and ``sampler_bank``
adds the eight slaves and the wiring between the block and the slaves. The
``[[cell]]`` entry of ``samp_bank_front`` in ``signoff/sawrex.toml`` names the GDS that
``make gds`` builds, so signoff extracts the block (capacitance only) and every bench that
includes ``sampler_bank`` simulates the flat extracted netlist: the lane, the model and
jitter benches through their block runs, the offset bench and the instants bench. You
can still run a bench on the schematic with ``signoff sim ... --schematic``.

Wire loads
----------

The extraction covers every wire inside the block. ``analog/sampler_bank.sp`` keeps
estimates only for the wiring outside it, at 0.2 fF/um.

.. list-table::
   :header-rows: 1

   * - net
     - extracted inside the block, fF
     - estimated outside, fF
   * - data inputs (inp, inn)
     - 59.4 and 61.1
     - 20 (100 um trunk)
   * - clock inputs (ck0p to ck3n)
     - 75.0
     - 10 (50 um to the block's left edge)
   * - master clocks (c0p to c7n)
     - 9.3 to 9.5
     - 10 (50 um to the slave)
   * - master outputs (m0p to m7n)
     - 21.4 to 21.7
     - 4 (20 um to the slave)

The clock pairs enter at the block's left edge and run on Metal3 buses across its whole
402 um to both of their buffers. Before the drawn block, each clock input carried 20 fF
for 50 um to each of its two buffers. That route is now drawn, so the estimate is the
stub to the edge alone.

The extracted netlist holds 272 npn13G2 and 1648 sg13_lv devices, because each device with
``m`` is drawn as that many devices. Its devices are renumbered (X0, X1, ...), and its
inner nets are named ``xm0_ea`` for ``xm0/ea``. The stress probes of the lane, the offset
bench and the block runs read the netlist that the run includes, so they probe the
extracted devices on the extracted nets. The offset bench finds the data samplers' input
devices by their nets (base on the bank input, collector on a data master's output) for
the same reason.

Runs
----

Every extracted figure comes from ``signoff sim signoff/sawrex.toml lane --corner
tt,ss,ff,ss_cold -j 3`` (20:22 to 20:50 UTC on 2026-12-20), except ff, which came from a
second run with the operating-point fix below (``signoff sim signoff/sawrex.toml lane
--corner ff``, 21:07 to 21:33 UTC). The schematic figures come from ``signoff sim
signoff/sawrex.toml lane --corner tt --schematic`` after the split (20:02 UTC), with the
older clock input estimate of 20 fF. The runs shared the eight cores with the other
benches of the day, which raises their CPU times.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - ss, extracted
     - ff, extracted
     - ss_cold, extracted
   * - errors, data and phase calls / bits compared
     - 0 / 136
     - 0 / 144
     - 0 / 144
     - 0 / 136
     - 0 / 144
   * - eye at the sampler inputs, mVppd / UI
     - 125.2 / 0.786
     - 106.9 / 0.850
     - 120.3 / 0.791
     - 111.7 / 0.837
     - 101.9 / 0.851
   * - model eye against the transistor eye, height / width, %
     - 2.0 / 0.3
     - 7.6 / 1.3
     - 6.1 / 0.4
     - 2.9 / 0.1
     - 8.6 / 1.5
   * - energy, pJ/bit
     - 14.41
     - 14.08
     -
     -
     -
   * - pads' DC difference, mV
     - 2.8
     - 2.8
     - 3.3
     - 2.5
     - 2.9
   * - peak VCE / lv, V
     - 1.515 / 1.309
     - 1.516 / 1.309
     - 1.440 / 1.249
     - 1.567 / **1.367**
     - 1.593 / 1.287
   * - boost / rotator code / trims D0 to D3
     - 4 / 236 / 0 0 0 -1
     - 2 / 240 / 0 0 0 -1
     - 2 / 246 / -1 0 -1 0
     - 4 / 236 / 0 0 0 -1
     - 1 / 244 / -1 0 0 -1
   * - lane deck / whole bench, CPU s
     - 386 / 683
     - 803 / 1256
     - 831 / 1244
     - 931 / 1274
     - 979 / 1185

Every phase call after the 1:2 demux followed the vote rule in the 40 groups of each run.
These are 136 to 144 bits a corner, which say nothing about a low error rate.

The extraction moves the model as much as the lane, because the model takes its front-end
response from a block run that includes the bank. At tt the model picks boost 2 on the
extracted bank where it picked 4 on the schematic, and the lane's eye at that boost is
18 mV lower. The ff lv peak of 1.367 V lies on node s1 of a cmos_dff load (``xload8``),
as on the schematic (``lane-load-stress.rst``), and the ss_cold VCE peak of 1.593 V is
7 mV under the limit.

Operating point at ff
---------------------

At ff the first lane run on the extracted bank stopped before its transient. Under KLU,
dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular
matrix warnings on the inner node of an hv cascode in the block (``xfront.x446``) and on
the bias block's XQ4. tt, ss and ss_cold found their operating points under KLU.

The same deck without KLU, run by hand from the signoff folder, found its operating point
after true gmin stepping, in 58 CPU s as an operating point alone. Its whole transient
took 1704 CPU s, twice the KLU decks of the other corners, and read 0 errors in 136 bits
with a 111.7 mVppd, 0.837 UI eye (settling taken at 3.17 ns, as in the other runs). That is
too long for the lane bench's 30 minutes with the block runs in front of it.

The lane bench now handles that failure itself. When the deck's operating point fails
under KLU, it runs the operating point alone under the default solver, writes every node
voltage (3442 nodes, the devices' inner nodes left out) into the deck as nodesets, and
runs the deck again under KLU. With those nodesets the operating point under KLU
converged without gmin stepping in a hand run. The second signoff run at ff took the same
path: 120 CPU s for the failed attempt under KLU, 58 s for the operating point and 754 s
for the transient under KLU. Its errors, stress peaks and eye width agree with the hand
run without KLU, and its eye height within 0.002 mV. Any other failure still stops the
bench.

CPU time
--------

The extracted block adds 3652 capacitors. The lane deck took 803 to 979 CPU s on the
extracted bank against 386 in the schematic run at tt, so it misses its 480 CPU s at tt.
The front-end ac of the block runs took 62 to 210 CPU s against 52 to 54. These runs
shared the cores with up to seven other simulations, and the schematic run with fewer,
so the share of the extraction in the increase is not isolated. The model and jitter
benches run the same front-end ac. They were not run on the extracted bank.

Offset bench
------------

``signoff sim signoff/sawrex.toml offset --corner tt --samples 2`` (``--samples 1`` is
refused) was run on the schematic after the split and on the extracted bank.

On the schematic, sample 1 trimmed to 0.77 mV (limit 5 mV), with peaks of 1.431 V VCE and
1.268 V lv, in 542 CPU s. Sample 2 stopped with "Timestep too small" 0.45 ns after MUTE
was released, on the slave of S4 (``xbank.xs4.xq4``), after 223 CPU s. The same sample
trimmed to 1.91 mV in an offset run that finished at 15:57 UTC, before the split, with
the wire estimates inside the bank.

On the extracted bank (20:46 to 21:49 UTC, one sample at a time), neither sample finished
within the bench's 30 minutes, and signoff stopped both. Sample 2 found its operating
point only after true gmin stepping, and each trial of about 0.6 ns took about 150 CPU s.
offset_cal finished its search with codes +5 +4 +5 -2 after 1705 CPU s of ngspice, and
the time ran out as MUTE was released. Sample 1 finished its search with codes 0 0 -3 -3
after about 1000 CPU s, measured a front-end gain of 0.210 from the step and was stopped
during the ramp. Neither sample gives a trimmed offset or stress peaks on the extracted
bank.

Merged netlist
--------------

``make extracted`` runs Magic's extraction and then ``layout/merge_devices.py``, which
writes ``build/extracted/samp_bank_front.merged.spice``. Every set of sg13_lv devices
that are exactly parallel (same model, gate, bulk, drain and source pair in either order,
w and l) becomes one line with ``m``, and its junction areas and perimeters are the mean
of the set, each taken on its own net. Every npn13G2 stays a separate instance, because
the kit draws one area mismatch per instance and only separate instances average it.
Capacitors and resistors are kept as extracted. The 1648 sg13_lv devices become 264
lines, and the 3652 capacitors (3990 fF) are all kept. The ``extracted`` key of
``samp_bank_front`` in ``signoff/bank.toml`` and ``signoff/sawrex.toml`` points at this
file, so ``signoff run signoff/bank.toml --only drc,lvs,pex`` matched it to the schematic
(560 devices and 67 ports) and every bench that includes ``sampler_bank`` simulates it.
Note that the kit's MOS mismatch then draws one threshold shift for each merged line,
scaled by one over the square root of ``m``, and one w and l shift that is not scaled.

The lane ran once at tt on the merged netlist (``signoff sim signoff/sawrex.toml lane
--corner tt``, 21:52 to 22:04 UTC), beside two offset samples and two or three
simulations of the instants bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, Magic's netlist
     - tt, merged netlist
   * - errors, data and phase calls / bits compared
     - 0 / 144
     - 0 / 144
   * - eye at the sampler inputs, mVppd / UI
     - 106.9 / 0.850
     - 107.0 / 0.849
   * - model eye against the transistor eye, height / width, %
     - 7.6 / 1.3
     - 7.4 / 1.3
   * - boost / rotator code / trims D0 to D3
     - 2 / 240 / 0 0 0 -1
     - 2 / 240 / 0 0 0 -1
   * - peak VCE / lv, V
     - 1.516 / 1.309
     - 1.515 / 1.309
   * - energy, pJ/bit
     - 14.08
     - 14.43
   * - lane deck / whole bench, CPU s
     - 803 / 1256
     - 454 / 717

The lane deck now meets its 480 CPU s at tt, in a single run on shared cores.

The offset bench ran on the merged netlist with ``signoff sim signoff/sawrex.toml offset
--corner tt --samples 2 -j 2`` (21:52 to 22:22 UTC). Neither sample gave a trimmed
offset. The merge changes the number of mismatch draws, so these samples are not the
same draws as the samples on Magic's netlist. In both samples the operating point with
the balanced clock start failed, and the one with the clocks held converged. Sample 1 then
stopped with "Timestep too small" 0.1 ns into the transient, on the slave of S0
(``xbank.xs0.xq4``), after 616 CPU s. Sample 2 finished the search with codes +5 +5 +0 +7
after 876 CPU s of ngspice (1705 s for sample 2 on Magic's netlist), measured a front-end
gain of 0.191 from the step, and was stopped at the bench's 30 minutes during the ramp.
Its trials took 60 to 110 CPU s each, against about 150 s on Magic's netlist.

Two more things were found after those runs. The ramp's pad waveform restarted at the
present time ahead of the gain step's points, so its time points fell out of order (ngspice
warned about vtxp). The bench now starts the waveform one edge before its first point and
refuses points out of order, with a test. That fix has not been run on a whole sample yet.
The extracted netlist also holds 200 nets that only capacitors reach (the bodies of the
poly resistors, described in ``layout-bank.rst``). The lane and instants decks already
carry a shunt on every node; in the offset deck a 1 Gohm shunt (``.option rshunt=1e9``) was
tried on two samples, and the operating point with the balanced clock start still failed,
so it was not kept. What made that operating point fail was not isolated. Until the bench
ran on the extracted bank (below), rows offset_trimmed, vce_offset and lv_offset stood in
``signoff/pending``, and the bench's time-out was set to 15 minutes a sample, to bound what
ten failing samples cost CI.

Operating point on the merged extraction
----------------------------------------

In the CI run of commit f73420a (the merged extraction at every corner), the lane failed at
ss and ff. At ff, KLU reached an operating point through gmin stepping, and the transient
stopped with "Timestep too small" 40 ps in, on the bias block's xq3; the bench took that as
an ordinary failure. At ss, KLU found no operating point, and the default solver then ran
past the bench's 30 minutes on the operating point alone. Op-only decks at ss showed KLU
reaching an operating point through gmin stepping with a 1 Mohm shunt on every node, or
with none, while the lane's 10 Mohm failed. No single cause was isolated: the operating
point of the whole lane is reached by gmin stepping at these corners, and which settings
get there changes with the netlist.

The bench now treats a transient that stops within its first 250 ps like a failed
operating point, and takes the operating point alone first under KLU with a 1 Mohm shunt,
then under the default solver, as nodesets for the KLU transient.

After the change the lane ran by hand at ff (``signoff sim signoff/sawrex.toml lane
--corner ff``): the KLU run stopped early, the default solver's operating point took 79.6
CPU s, and the lane gave 0 errors in 136 bits, an eye of 111.7 mVppd and 0.837 UI, in 680
CPU s of lane deck. That run took its operating point from the default solver, before the
1 Mohm KLU step was added. At ss (a copy of the tree with the final bench) KLU with 1 Mohm
gave the operating point in 40.3 CPU s, and the lane gave 0 errors in 144 bits, an eye of
120.7 mVppd and 0.792 UI, in 862 CPU s of lane deck. Repeated at ff with the final bench,
KLU with 1 Mohm gave the operating point in 12.8 CPU s, and the lane gave 0 errors in 136
bits, an eye of 111.7 mVppd and 0.836 UI, in 517 CPU s of lane deck.

Offset bench under KLU
----------------------

The offset deck had run under ngspice's default solver with no shunt, while the lane and
instants decks run under KLU with a 10 Mohm shunt on every node and vntol 10 uV and abstol
0.1 nA. With those four settings in the offset deck, ``signoff sim signoff/sawrex.toml
offset --corner tt --samples 2 -j 2`` finished both samples on the extracted bank front in
236 and 253 CPU s, against more than 30 CPU minutes under the default solver. Both took their
operating point with the clocks at zero differential. Sample 2 ended its search with codes
+5 +5 +1 +8 (+5 +5 +0 +7 under the default solver, so the two solvers answered one trial
of D2 and D3 differently near the threshold) and trimmed to 0.72 mV.

``signoff sim signoff/sawrex.toml offset --corner tt --samples 10 -j 5`` then finished all
ten samples with trimmed offsets of 0.63 to 1.84 mV, peaks of 1.451 V collector to emitter
and 1.305 V across lv terminals, in 299 to 358 CPU s a sample (``offset-bench.rst``). Six
of them took the fallback deck with the clocks held. Rows offset_trimmed, vce_offset and
lv_offset are met on the extracted bank. Which of the four settings the extracted deck
needs was not isolated, since no run changed one of them alone.
