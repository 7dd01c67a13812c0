# Sawrex

Sawrex is a 16 Gb/s NRZ receiver slice for the line-side ports of a retimer on IHP SG13G2. Its front
end is npn13G2 current-mode logic on 2.5 V, working at quarter rate with 2x oversampling: eight
master-slave samplers on eight 4 GHz phases take four data and four edge samples every 250 ps. The
phase decision is made in CML from those samples, one call per four-bit group, by XOR early/late
decoders that steer signed vote currents into a summing node and a clocked window comparator that
calls up, down or hold. CML 1:2 demuxes and an sg13_lv CMOS 1:8 demux at 1.2 V land 64 data bits and
16 calls at 250 MHz.

```
 RXP/RXN ─ pads, ESD, 2x50 Ω rsil ─ CTLE 1 ─ CTLE 2 ─┬─ 4 data samplers (trim) ─ realign ─┬─ 4x CML 1:2 ─┐
                                   (mute)   (boost)   └─ 4 edge samplers ───────────────────┤             │
 CKP/CKN[3:0] 4 GHz ─ 12 clock buffers ──────────────── samplers      4 early/late decoders ┘             │
                                                        window + no-transition comparators, toggle ─ CML 1:2 ┤
 CML ÷2 ─ 2 GHz ─ CML-to-CMOS (11) ─ CMOS ÷8 chain ─ 10 CMOS 1:8 ─ DATA[63:0], VOTE[15:0], CLK250
```

## Results

Unless a table says otherwise, the figures below come from one run of `.ci/run` on a clean
clone of commit 828dc2a (2026-12-21), in which `signoff run signoff/sawrex.toml` ran every
bench at every corner that its rows name, and `signoff run signoff/supplies.toml` ran the
demux bench at the two skewed-supply corners. The sampler bank's masters and clock buffers are
drawn (see Layout), and every bench that includes the bank (lane, model, jitter, offset and
instants) simulated their extraction. The ctle, rl, sampler, phase and demux benches hold no
drawn block and ran on the hand-written schematics. Corners: tt (2.5 V and 1.2 V, 27 °C), ss
(2.375 V and 1.14 V, 105 °C), ff (2.625 V and 1.26 V, 0 °C), ss_cold (2.375 V and 1.14 V,
0 °C). A blank cell was not run, because the row is set at other corners. Figures marked
"model" come from the statistical model, fed by block runs at the corner. CPU times were
taken with all eight cores busy, on a machine that ran 2.2 to 4 times slower than in the
earlier run of 159842e (see Run time).

Rows lv_lane (ff) and lv_demux (every corner, both skews) are missed, and rows
flow_setup_slack, flow_hold_slack and flow_violations have no figure, because the logic's
flow runs outside CI (see Logic flow). They stand with the parts that are not built yet in
`signoff/pending`. The specification part of `signoff/sawrex.toml` ended OPEN with 49 of
54 rows passed and every failure on that list, `signoff/supplies.toml` in SIGNOFF OPEN and
`signoff/bank.toml` in SIGNOFF PASS.

### Lane (`make lane`, PRBS7 through the channel into the transistor receiver)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| errors, data and phase calls | 0 | 0 | 0 | 0 | 0 |
| bits compared | 144 | 144 | 136 | 136 | at least 127 |
| calls that differ from the vote rule (groups) | 0 (40) | 0 (40) | 0 (39) | 0 (39) | counted in the errors |
| eye at the sampler inputs, mVppd | 106.6 | 119.3 | 111.5 | 101.1 | at least 70, at ss |
| eye width, UI | 0.846 | 0.789 | 0.833 | 0.847 | at least 0.40, at ss |
| pads' DC difference, mV | 2.8 | 3.3 | 2.5 | 2.9 | at most 10 |
| pad capacitance at its bias, fF | 200.1 | 200.0 | 200.0 | 200.1 | at least 200 |
| energy, lane, ten CMOS 1:8 and the ÷8 chain, pJ/bit | 15.9 | | | | at most 22, at tt |
| model eye against the transistor eye, height / width, % | 7.9 / 1.7 | 7.0 / 0.7 | 3.1 / 0.6 | 9.5 / 2.0 | at most 20 / 20 |
| peak VCE of any npn13G2, V | 1.467 | 1.364 | 1.552 | 1.522 | at most 1.6 |
| peak across any sg13_lv device, V | 1.310 | 1.244 | **1.369** | 1.281 | at most 1.32 |
| BOOST / rotator code / trims D0 to D3 | 2 / 240 / 0 0 0 −1 | 2 / 247 / −1 0 −1 0 | 4 / 236 / 0 0 0 −1 | 1 / 244 / −1 0 0 −1 | |
| lane deck / whole bench CPU, s | **645** / 1201 | **597** / 1109 | **1018** / 1474 | **738** / 1163 | deck at most 480 |
| whole bench wall time, s | 1354 | 1324 | 1677 | 1376 | |

The bench runs the model's block runs at the corner, lets the RTL close its calibration and
CDR loops on the model in Icarus, and runs the transistor lane for 224 UI at the codes the
RTL found. It counts the bits at the CML 1:2 outputs and applies the vote rule to the
transistor samples of every group, reading the calls after their 1:2 demux. These are 136 to
144 bits a corner, far too few to say anything about a low error rate. The ff miss of the lv
row is on the lane's cmos_dff loads (`doc/notes/lane-load-stress.rst`). On the schematic
bank (the `.ci/run` of commit 83e114a) the lane also gave 0 errors at every corner, with eyes
of 102.7 to 116.6 mVppd. The bench runs the model's block runs beside the pad sizing, and at
tt the demux power run beside the deck, and the deck runs with trtol 14
(`doc/notes/lane-cpu-time.rst`). The energy rose from 14.4 to 15.9 pJ/bit with the folded
clock converter, which draws 0.9 mA from VCC instead of 0.4 mA. Outside CI the schematic
lane also ran once with PRBS31 at each
corner, with 0 errors (`doc/notes/lane-prbs31.rst`).

### Demux (`make demux`)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| CMOS 1:8 errors / bits, 2 Gb/s a stream | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / at least 127 |
| CML 1:2 capture, worst setup / hold, ps | 73.6 / 65.7 | 78.5 / 55.5 | 71.8 / 71.1 | 76.4 / 60.8 | at least 30 each |
| CMOS first stage, worst setup / hold, ps | 177.3 / 279.7 | 251.3 / 134.7 | 128.3 / 319.7 | 249.2 / 139.3 | at least 30 each |
| peak VCE, V | 1.468 | 1.366 | 1.552 | 1.521 | at most 1.6 |
| peak across any sg13_lv device, V | **1.395** | **1.335** | **1.423** | **1.367** | at most 1.32 |
| DATA after CLK250, earliest to latest, ps | 308 to 360 | 451 to 524 | 218 to 250 | 449 to 522 | |
| sample to DATA, ns (CLK250 cycles) | 4.881 (2) | 5.108 (2) | 4.740 (2) | 5.072 (2) | |
| CPU, s | **495** | **614** | **539** | **457** | at most 300 |

The lv row is missed on node d1 of `cmos_div8`, and on the flip-flops of the divider and
the demuxes as well (`doc/notes/demux-cmos-stress.rst`). The clock converter folds its pair
currents into the 1.2 V domain, so that its levels no longer follow VCC
(`doc/notes/demux-skewed-supplies.rst`).

### Skewed supplies (`make supplies`)

The specification lets each supply sit 5% either way on its own. `signoff/supplies.toml`
runs the demux bench at ss, wcs passives and HBTs and 105 °C, with VCC and VDD 5% apart.

| figure | skew_vcc_high (2.625 V, 1.14 V) | skew_vcc_low (2.375 V, 1.26 V) | limit |
|---|---|---|---|
| CMOS 1:8 errors / bits | 0 / 128 | 0 / 128 | 0 / at least 127 |
| CML 1:2 capture, worst setup / hold, ps | 75.5 / 56.4 | 78.4 / 55.5 | at least 30 each |
| CMOS first stage, worst setup / hold, ps | 253.0 / 132.8 | 204.3 / 238.9 | at least 30 each |
| peak VCE, V | 1.596 | 1.366 | at most 1.6 |
| peak across any sg13_lv device, V | **1.335** | **1.447** | at most 1.32 |
| CPU, s | **606** | **471** | at most 300 |

The lv row is missed on the same divider node as at the locked corners. The converter before
the fold stopped the divider at skew_vcc_high.

### Phase decision (phase bench, driven by eight transistor samplers)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| calls that differ from the vote rule | 0 | 0 | 0 | 0 | 0 |
| worst capture setup / hold, ps | 73.8 / 42.5 | 73.7 / 51.3 | 73.8 / 42.5 | 73.7 / 42.5 | at least 30 each |
| peak VCE / lv, V | 1.424 / 1.201 | 1.343 / 1.141 | 1.553 / 1.261 | 1.248 / 1.141 | 1.6 / 1.32 |
| CPU, s | **315** | **439** | **438** | **355** | at most 300 |

The margin trials stop at 73.75 ps, so a setup of 73.75 ps is a lower bound.

### Front end (ctle and rl benches)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| return loss, 50 MHz to 8 GHz, dB | 13.1 | 9.9 | 13.2 | 12.6 | at least 8 |
| DC gain of the front end, dB | −14.8 | −15.5 | −14.5 | −14.9 | |
| gain at 8 GHz over DC, BOOST 0 to 7, dB | 7.6 to 18.8 | 8.1 to 18.0 | 6.7 to 18.6 | 8.3 to 19.3 | |
| output peak below the 1 dB compression point, PRBS7 through the channel at BOOST 7, dB | 1.66 | 1.47 | 2.03 | 1.68 | at least 0 |
| MUTE switch, ohm | 33 | 56 | 23 | 41 | |
| peak VCE / lv, ctle bench, V | 1.372 / 1.201 | 1.383 / 1.141 | 1.414 / 1.260 | 1.438 / 1.141 | 1.6 / 1.32 |
| CPU, ctle bench, s | 283 | **417** | 281 | 293 | at most 300 |

### Sampler (sampler bench) and offset after trim (offset bench)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| trim at code −16 / +15, mV at the sampler input | −26.1 / +24.3 | −26.1 / +24.4 | −26.3 / +24.4 | −25.9 / +24.1 | at most −24 / at least +22.5 |
| trim step farthest from 1.5 mV, mV | 1.79 | 1.71 | 1.91 | 1.76 | 1.05 to 1.95 |
| clock-to-output, ps | 23.5 | 34.6 | 17.5 | 26.6 | |
| aperture, ps | 19.2 | 22.7 | 16.5 | 20.2 | |
| peak VCE / lv, V | 1.417 / 1.257 | 1.332 / 1.205 | 1.548 / 1.304 | 1.239 / 1.232 | 1.6 / 1.32 |
| CPU, s | **896** | **868** | **823** | **789** | at most 300 |

The offset bench holds 10 fixed-seed mismatch samples at tt on the extracted bank front.
offset_cal searches in Icarus with MUTE set, and each data sampler's threshold is then
found by a ramp at the pads. The worst data sampler after trim was 0.73 to 1.69 mV (limit
5 mV) over the ten samples, with trim codes from −6 to +6. The peaks were 1.450 V collector
to emitter and 1.304 V across lv terminals. The samples took 338 to 376 CPU s each, 60 CPU
minutes in all, against 10 for the ten (`doc/notes/offset-bench.rst`). On the schematic
bank, before the front was drawn, the same bench gave 0.42 to 2.01 mV.

### Model and jitter tolerance (model and jtol benches, model estimates)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| boost / rotator code the model picks | 2 / 50 | 2 / 57 | 4 / 46 | 1 / 53 | |
| statistical eye at 1e-12, mV / UI | 86.0 / 0.691 | 91.6 / 0.616 | 88.3 / 0.678 | 81.2 / 0.691 | |
| timing margin, UI | 0.581 | 0.498 | 0.556 | 0.605 | at least 0.22, at tt (stretch) |
| loop latency, sample to DATA, ns (CLK250 cycles) | 4.888 (2) | 5.102 (2) | 4.758 (2) | 5.072 (2) | |
| CPU, s | **640** | **572** | **527** | **457** | at most 300 |

The statistical figures are estimates with 0.6 ps rms random jitter and 1 mVrms of noise at
the pads. The model's loop waits the number of CLK250 cycles that a short latency deck on the
D0 path measures at the corner, from a frame's oldest sample to the CLK250 edge that puts it
on DATA (`doc/notes/model-latency.rst`). The jitter bench at ss closes the RTL's loops on
the model and tracks +200 ppm and -200 ppm, with the residual offsets of the offset bench's
worst sample (+1.69, -1.27, +0.12 and -1.57 mV on D0 to D3): it tolerated 1.117 UIpp of
sinusoidal jitter at 0.3 MHz (limit 1.0) and at least 0.519 UIpp from 10 to 100 MHz (limit
0.1), the worse of the two signs, in 796 CPU s. `doc/bathtub.png`, `doc/jtol.png` and
`doc/training.png` are drawn by `make eye MODEL=stat` and `make jtol`. They were last drawn
in commit 83e114a, on the schematic bank, and not redrawn on the extracted one.

### IBIS-AMI (ami bench, `make ami`)

The IBIS file `ibis/sawrex.ibs` carries the receiver pins with C_comp and clamp curves from
transistor runs of rx_term loaded by ctle1 (typ tt, min ss, max ff; C_comp's min and max hold
the smaller value, from ff, and the larger, from ss, as IBIS defines them), and names the C++
AMI library (`doc/ami.rst`), whose Init and GetWave apply the fitted CTLE response of the
boost code, and whose GetWave also applies the samplers, the vote rule and the CDR filter of
the RTL with the loop latency measured on the transistors. `make models` writes both files
from ami bench runs at tt, ss and ff, and the bench fails when its corner's column of
either file no longer agrees with its own runs. At each corner the bench loads the two
files in pyibis-ami, runs GetWave on the channel's PRBS7 waveform at the boost the model
picks, and compares its eye with that of a transistor front-end deck (bench transmitter,
channel, rx_term, both CTLE stages and the drawn sampler bank front as load, with its
sampler clocks held still) read at the sampler inputs over 129 bits.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| boost the model picks | 2 | 2 | 4 | |
| AMI eye in pyibis-ami, mV / UI | 118.8 / 0.880 | 131.3 / 0.810 | 116.9 / 0.830 | |
| transistor front-end eye, mV / UI | 104.6 / 0.844 | 116.7 / 0.784 | 110.4 / 0.825 | |
| AMI against transistor eye, height / width, % | 13.5 / 4.3 | 12.4 / 3.3 | 5.8 / 0.6 | at most 20 / 20 |
| receiver pin C_comp at 8 GHz, fF / termination, ohm | 179.8 / 49.8 | 193.5 / 70.0 | 170.1 / 39.7 | |
| loop latency, sample to DATA, ns (CLK250 cycles) | 4.888 (2) | 5.102 (2) | 4.758 (2) | |
| peak VCE / lv of the eye deck, V | 1.361 / 1.200 | 1.330 / 1.140 | 1.496 / 1.260 | 1.6 / 1.32 |
| front-end eye deck / whole bench CPU, s | 109 / **730** | 115 / **746** | 118 / **690** | bench at most 300 |

The AMI eye is wider and higher than the transistor eye at every corner, by 13.5% in height
at most. Its CTLE is a fit of one zero and three poles to the two CTLE stages, 0.79 to
0.86 dB off their ac response up to 40 GHz (`doc/notes/ami-ctle-fit.rst`), and the eye
deck holds its sampler clocks still, so it leaves out the masters' kickback
(`doc/notes/ami-bench.rst`). The bench takes more than twice its 300 CPU s, most of it in
the sampler block bench whose figures it writes into the models. The pin runs are in
`doc/notes/ibis-pin-sweep.rst`.

### Logic (logic bench)

The cocotb bench runs 40 cases in Icarus, with the loops closed on the typical link of the
model: 0 failures (row logic_failures) and 0 unknown outputs after reset (row
logic_reset_unknowns), in 186 CPU s. An idle line, on the model or on synthetic samplers
with the model's noise, and lines stuck at zero or one end in NO_SIGNAL without reaching
CHECK. A line that sticks after READY, or a PRBS31 stream with a run of 64 zeros, leaves
READY with LOST_LOCK, and a calibration whose first end-code check is disturbed ends
calibrated, not refused. Two planted faults are caught: a decoder with its up and
down branches swapped (phase bench, row phase_rule) and a successive-approximation search
that decides the wrong way (logic bench, row logic_failures). A third, BOOST[2] left open
in rx_cml, is caught by row model_eye_height at the corners where the picked boost has bit 2
set.

### Sampling instants (instants bench, extracted bank front, no trim)

| figure | tt | ss | ff | ss_cold | limit |
|---|---|---|---|---|---|
| slice: worst spacing error, ps | 0.188 | 0.838 | 0.205 | 0.302 | at most 3 |
| slice: clock to instant, ps | 7.84 | 7.28 | 7.74 | 8.34 | |
| slice: peak VCE / lv, V | 1.475 / 1.248 | 1.372 / 1.189 | 1.573 / 1.299 | 1.529 / 1.208 | 1.6 / 1.32 |
| slice: start | balanced, held | static, KLU | balanced, held | balanced, held | |
| slice: CPU, s | **1320** | **723** | **316** | **319** | at most 300 |
| bank alone: worst spacing error, ps | 0.208 | 0.248 | 0.439 | 0.224 | at most 3 |
| bank alone: peak VCE / lv, V | 1.386 / 1.202 | 1.287 / 1.143 | 1.518 / 1.261 | 1.306 / 1.142 | 1.6 / 1.32 |
| bank alone: CPU, s | 192 | 188 | 109 | 114 | at most 300 |

The slice run holds the whole CML section with all twelve clock buffers and every clock load
(`doc/notes/instants.rst`); the bank run holds the drawn front alone with its slaves and bias
block as schematic loads (`signoff/bank.toml`). Both find the eight instants in one transient:
the data edge walks over the samplers in 0.75 ps steps from slot to slot, and one fit of a
shared margin curve to the masters' outputs gives the instants, to a stated resolution of
0.375 ps. The operating point comes from a run of its own under KLU and holds every node at
the start. At ss, with the folded clock converter, that run failed under KLU, the bench went on to
balanced clocks without KLU, which failed too, and ended on static clocks, which heats one transistor of each clock pair and puts S4 to S7 early, so the
ss figure holds that offset. `--bisect` keeps the six-step bisection as a hand-run
cross-check. In hand runs at tt on the converter before the fold, the walk's spacings agreed
with the bisection within its 0.375 ps bracket (`doc/notes/instants.rst`).

### Channel (`make channel`)

The channel's SDD21 is -15.0 dB at 8 GHz (`doc/channel_loss.png`). Its Channel Operating
Margin (IEEE 802.3 Annex 93A) from pychopmarg 3.4 at 16 GBd NRZ, in one run of `python -m
channel.com` (2026-12-21), is below. The base settings are pychopmarg's own NRZ
configuration with its CTLE moved to 16 GBd and no transmitter FFE; the project's are
0.6 ps rms random jitter and 1 mVrms at the pads. pychopmarg refuses a case with no DFE
and one with no receiver FFE, so one DFE tap held at 0 and a fixed receiver FFE of one
cursor tap stand in for them (`doc/notes/channel-com.rst`).

| impairments | DFE taps | COM, dB | eye 2(As − Ani) at 1e-5, mV |
|---|---|---|---|
| base | 0 | 0.92 | 14.3 |
| base | 1 | 5.33 | 62.6 |
| project | 0 | 2.35 | 33.6 |
| project | 1 | 8.30 | 81.5 |

COM is a figure of the channel with a reference receiver, not of this receiver, and no
compliance with a standard is claimed. The receiver's own statistical eye at 1e-12 is in
the model table above.

### Logic flow (`make flow`, outside CI)

`flow/` takes the logic through the kit's stock OpenROAD flow on ihp-sg13g2 with CLK250 at
4 ns, CLK125 generated from it, DATA and VOTE arriving 523.9 ps (slow) and 217.9 ps (fast)
after CLK250 as the demux bench measured them at ss and ff, a 5% derate and repair at the
slow and fast Liberty corners (`doc/notes/flow.rst`). It runs from `flow/flow.toml`,
outside CI, because it takes about 28 minutes of wall time on 4 threads to a routed
layout and does not pass yet. In its last run (`signoff sim flow/flow.toml flow`,
2026-12-21), detailed routing converged to 0 violations (12,386 cells, 179,386 um², 38%
utilisation), and timing of the extracted layout gave a worst setup slack of -0.369 ns at
the slow corner, on the reset synchroniser into `widen`'s data word, and a worst hold slack
of +0.071 ns at the fast one. The bench printed no figure, because the slow timing report
held a max-fanout violation (a checker net with fanout 10 against the limit of 8) that its
reader does not accept. Rows flow_setup_slack, flow_hold_slack and flow_violations stay
open in `signoff/pending`. The flow's `make lvs` fails as installed and is not run.

The logic bench also ran once on the synthesised netlist with the kit's cell models
(`make netlist`, hierarchical synthesis): 40 cases, 0 failures and 0 unknown outputs after
reset, in 648 CPU s. It is not a CI row, because it takes more than twice the 5 CPU minutes
a bench may take (`doc/notes/logic-netlist.rst`).

### Crossed corners

Outside CI, `make crossed` runs the ctle, rl, sampler, phase and demux benches at eight
crossings of the specification's ranges, four of them with the two supplies 5% apart. At
ss_fast_rc the demux and sampler benches give no figure, and at ss_cold_high and ff_slow_rc
the sampler's lv peak or trim range and the demux lv peak are missed. The ctle and sampler
benches ran once at each of the four skews (2026-12-21, schematics): every ctle row is met,
the trim step is 2.03 mV at ff_cold_vcc_low against at most 1.95 mV, and at ff_hot_vcc_high
(ff, 105 °C, 2.625 V) an `ed_decoder` reaches 1.654 V collector to emitter in the sampler
bench and 1.660 V in the demux bench, against 1.6 V (`doc/notes/corners-crossed.rst`,
`doc/notes/demux-skewed-supplies.rst`, `signoff/pending`).

### Run time

`.ci/run` of commit 828dc2a on a clean clone with an empty HOME started at 15:24 on 8 cores
and took 91 minutes 8 seconds (exit 0), against 30 minutes aimed at and 60 at most, so the
limit is missed. The specification part of `signoff/sawrex.toml` took 3575 s (2072 s in the
run of 159842e) and its three planted faults 1714 s (1056 s), all three caught;
`signoff/sawrex.toml` and `signoff/supplies.toml` ended in SIGNOFF OPEN and
`signoff/bank.toml` in SIGNOFF PASS. Two things add up. Every bench whose code did not change
took 2.2 to 4 times the CPU time it took in the run of 159842e with the same figures (ctle
283 against 115 CPU s at tt, rl 41 against 18, phase 315 against 132, sampler 896 against
326, the slice instants at tt 1320 against 331), so the machine ran this run far slower.
And the ami bench (690 to 746 CPU s at each of three corners) and the latency decks of the
model, jitter and ami benches (about 80 CPU s each at each corner) are new. The table
gives every bench's CPU time in both runs.

| bench | 828dc2a: tt | ss | ff | ss_cold | 159842e: tt | ss | ff | ss_cold | budget |
|---|---|---|---|---|---|---|---|---|---|
| lane deck | 645 | 597 | 1018 | 738 | 280 | 251 | 420 | 321 | 480 |
| lane bench | 1201 | 1109 | 1474 | 1163 | 524 | 467 | 616 | 508 | |
| model | 640 | 572 | 527 | 457 | 211 | 207 | 174 | 176 | 300 |
| demux | 495 | 614 | 539 | 457 | 236 | 289 | 254 | 219 | 300 |
| sampler | 896 | 868 | 823 | 789 | 326 | 310 | 290 | 286 | 300 |
| ctle | 283 | 417 | 281 | 293 | 115 | 183 | 116 | 131 | 300 |
| rl | 41 | 134 | 40 | 39 | 18 | 45 | 16 | 14 | 300 |
| phase | 315 | 439 | 438 | 355 | 132 | 194 | 184 | 157 | 300 |
| instants, slice | 1320 | 723 | 316 | 319 | 331 | 1354 | 117 | 120 | 300 |
| ami | 730 | 746 | 690 | | | | | | 300 |
| jtol | | 796 | | | | 225 | | | 300 |
| offset, each of ten samples | 338 to 376 | | | | 130 to 169 | | | | 600 for all ten |
| logic (no corner) | 186 | | | | 58 | | | | 300 |

### Release

`signoff run signoff/sawrex.toml --release` was started once, on commit f707ae6
(2026-12-21), and stopped after 50 minutes, before its model, sampler, phase, ctle and logic
benches and its planted faults had run, so that the clean-clone CI run could be made within
the same session. It gave no verdict. A release would fail today in any case, because rows
lv_lane, lv_demux and the three flow rows are open.

### Deviations from the plan

- The drawn block holds, besides npn13G2, rsil and sg13_lv devices, the sg13_hv cascodes and
  the rhigh divider of each master and the rppd resistors of each clock buffer, drawn from
  the kit's PCells as the schematics have them.
- Benches simulate Magic's extraction of the drawn block with its exactly parallel sg13_lv
  devices merged into one line with m (`layout/merge_devices.py`); every npn13G2 instance
  and every capacitor stays. With Magic's netlist as it comes, each unit of an m was its own
  device and the lane deck took 803 CPU s at tt instead of 454.

- The channel netlist is a vector fit of each mode around a lossless delay line, not an RLGC
  ladder: the ladder met the accuracy checks but cost about 900 CPU s per 15 ns
  (`doc/notes/channel-ladder-cost.rst`).
- `rx_cml` is the parent of everything down to the converters, and `rx_slice` adds the CMOS
  ÷8 chain and the ten 1:8 demuxes. The lane deck runs `rx_cml` with one CMOS flip-flop on
  each converter output; no bench runs the whole `rx_slice` yet.
- The MUTE switch measures 23 to 56 Ω over the corners, not the planned 20 Ω
  (`doc/notes/front-mute-switch.rst`).
- The sampler aperture is 16.5 to 22.7 ps over the corners, against 5 ps in the plan
  (`doc/notes/sampler-aperture.rst`).
- The realign stage is four master-slave flip-flops on pair 2's falling edge, not latches
  (`doc/notes/phase-comparator-hold.rst`).
- Each sampler master takes its input and regeneration pairs from two parallel instances,
  to halve the mismatch spread (`doc/notes/offset-spread.rst`).

## Layout

The sampler bank's eight master latches and their eight clock input buffers are drawn as one
block, `samp_bank_front`, by `layout/samp_bank_front.py`, a KLayout script that places the
kit's PCells and draws every wire at set coordinates. The slaves and everything else stay
schematic. `make gds` writes `build/gds/samp_bank_front.gds` (never committed), `make
extracted` extracts it and merges its parallel devices, and `make layout` also runs the
block's sign-off, the lane on the extracted block and draws `doc/layout.png`.

![sampler bank front](doc/layout.png)

| part | size, um | notes |
|---|---|---|
| samp_bank_front | 402.0 x 196.7 (79,073 um²) | masters in a row at a 49 um pitch, each buffer straight below its master |
| samp_master | 48.0 x 115.0 | pairs mirrored about the centre line, input and regeneration quads placed A B B A |
| clk_buf | 39.2 x 65.0 | fifteen current sources in three rows of five, halves mirrored |

Every buffer drives its master through the same wire, so the extraction gives each master's
clock 9.31 fF (p) and 9.48 fF (n), with under 0.001 fF spread over the eight. The four bench
clock pairs run across the block on Metal3, each pair between two vss lines (75.0 fF a
line), and the data bus gives 61.2 and 59.4 fF on inp and inn.

`signoff run signoff/bank.toml` (kind analog) checks the block: zero errors in the kit's
KLayout DRC deck, an LVS match in Magic and netgen (579 devices, 560 after the merge), and
the spacing of its eight instants from a deck of the block alone with bench clocks through
50 ohm. In the `.ci/run` of commit 159842e that configuration ended in SIGNOFF PASS: DRC and
LVS passed, and the bank's spacing error was 0.208 to 0.439 ps at the four corners (limit
3 ps), found in one transient to a resolution of 0.375 ps. A planted fault, the clock wire from buffer 5 to master 5 left off
(`tests/faults/bank_clock_open.patch`), fails LVS. `make layout` ran to its end on a fresh
clone of commit 2daaebd in 17 minutes, with the same verdict and a lane at tt of 0 errors in
144 bits. In `signoff/sawrex.toml` the block has its layout key, so every bench that uses
the bank simulates its extraction. The extraction leaves 200 nets that only capacitors
reach, and each is the body of a poly resistor, not a floating well or ring
(`doc/notes/layout-bank.rst`). The layout failures met on the way are in
`doc/notes/layout-master.rst` and `doc/notes/layout-bank.rst`.

## Logic

`rtl/` holds the receiver's logic in synthesisable SystemVerilog, one module a file: `widen`
(64 data bits and 16 calls at 250 MHz to 128 and 32 at 125 MHz), `cdr_filter` (second-order
loop filter and the 8-bit rotator code), `offset_cal` (a successive-approximation search per
data sampler with the idle-line check), `prbs` (PRBS7 and PRBS31 generator and checker),
`sequencer`, `regs` and the top, `sawrex_logic`. It lints clean in Icarus (`-g2012`) and in
Yosys with `read_slang` (`make lint`). `widen` loads each word on the CLK250 edge where
CLK125 falls, so the calibration reads a copy held for a whole CLK125 cycle, and the PRBS
checker registers the word, then its counts, so its lock and counters act two cycles after
a word arrives (`doc/notes/logic-word-timing.rst`).

| port | direction | width | meaning |
|---|---|---|---|
| CLK250 | in | 1 | demux clock, 250 MHz |
| RESET | in | 1 | asynchronous reset, released on each clock |
| DATA | in | 64 | UI n of the 4 ns frame, oldest first |
| VOTE | in | 16 | call of group k (1 means up) |
| REG_ADDR, REG_WDATA, REG_WRITE | in | 5, 16, 1 | register write port |
| REG_RDATA | out | 16 | read data, one CLK125 cycle after the address |
| REG_ERROR | out | 1 | the last write was refused |
| CLK125 | out | 1 | CLK250 divided by 2 |
| ROT | out | 8 | rotator code, one code is UI/64 |
| TRIM0 to TRIM3 | out | 5 each | data sampler trims, two's complement, a positive code gives more ones |
| BOOST | out | 3 | CTLE boost code |
| MUTE | out | 1 | shorts ctle1's inputs during reset and calibration |
| STATE | out | 3 | 0 reset, 1 calibrate, 2 acquire, 3 check, 4 ready, 5 fail; ready returns to acquire when lock is lost |
| STATUS | out | 3 | 0 running, 1 done, 2 calibration time-out, 3 acquire time-out, 4 check time-out, 5 no signal (acquire timed out on a line without the pattern), 6 lost lock (ready left, acquiring again) |

| address | register | bits |
|---|---|---|
| 0x00 | CONTROL | 0 start (strobe), 1 hold, 2 PRBS31, 3 loopback, 4 take the counters, 5 clear the counters (strobe), 6 clear the sticky error |
| 0x01 | BOOST | 2:0, reset value 4 |
| 0x02 to 0x05 | TRIM0 to TRIM3 | 4:0; calibration writes over them |
| 0x06 | GAINS | 3:0 Kp shift (reset 6), 7:4 Ki shift (reset 13) |
| 0x07 | ROTATOR | 7:0; a write loads the code |
| 0x08 | STATUS | 2:0 state, 5:3 status, 6 CDR locked, 7 PRBS locked, 11:8 trim range flags, 12 calibration refused (cleared when a check passes), 13 sticky error, 14 no signal in the last 64-cycle window, held until START, 15 lock lost since START (read only) |
| 0x09 | FREQUENCY | frequency register, bits 19:4 (read only) |
| 0x0a, 0x0b | ERRORS | error count taken by CONTROL bit 4, low and high halves (read only) |
| 0x0c, 0x0d | BITS | bits checked, taken with the errors (read only) |
| 0x0e to 0x11 | RESET_TIME, CALIBRATE_TIME, ACQUIRE_TIME, CHECK_TIME | time-out of each step in CLK125 cycles (64, 4096, 8192, 2048) |
| 0x12 | CHECK_WORDS | error-free words that make the check pass (64) |

A write to an unmapped or read-only address, or with a reserved bit set, changes nothing and
sets REG_ERROR.

## Using it

You need the tools of this machine on PATH: ngspice 45, Icarus Verilog, Yosys with the slang
plugin, KLayout with the kit's PCells, Magic, Netgen, g++, Python 3.11 and `signoff`, the
project's sign-off command, and for `make flow` OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`. The Makefile makes a virtual environment in `.venv` from `requirements.txt`
on first use, with pyibis-ami for the AMI bench and pychopmarg for the channel's COM.

| command | what it does |
|---|---|
| `make check` | the test command: the tests of the project's measurement code, the channel check, the generated-file checks and the RTL lint |
| `make lane CORNER=tt` | PRBS7 through the channel into the transistor receiver at the codes the RTL finds on the model; `PATTERN=prbs31` for a hand run |
| `make demux CORNER=tt` | the CML-to-CMOS crossing with the whole CMOS clock path, then the CMOS 1:8 demux alone; `CONFIG=signoff/supplies.toml CORNER=skew_vcc_high` for a skewed-supply corner |
| `make supplies` | `signoff run signoff/supplies.toml`, the demux bench with the two supplies 5% apart |
| `make eye MODEL=stat CORNER=tt` | the statistical eye and bathtub of the model, and `doc/bathtub.png` |
| `make jtol` | jitter tolerance at ss, `doc/jtol.png` and `doc/training.png` |
| `make logic` | the RTL's cocotb bench and reset test |
| `make lint` | the RTL in Icarus and in Yosys (slang) |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make channel` | rebuilds `channel/channel.sp` from `channel/make_channel.py`, checks it, draws `doc/channel_loss.png` and prints the channel's COM from pychopmarg |
| `make ami CORNER=tt` | the IBIS and AMI models in pyibis-ami against the transistor front-end eye, at tt, ss or ff |
| `make models` | the ami bench at tt, ss and ff, then `ibis/sawrex.ibs` and `ami/sawrex_rx.ami` written from its runs |
| `make ibis CORNER=tt` | the receiver pin's C_comp, termination and clamp currents at one corner |
| `make flow` | the logic through the stock OpenROAD flow to detailed routing, timed at the slow and fast corners, outside CI (`flow/flow.toml`) |
| `make netlist` | the logic bench on the synthesised netlist with the kit's cell models, outside CI |
| `make datasheet` | `doc/datasheet.md` and `doc/eyes.png` from the last sign-off runs in `build/signoff`; the committed datasheet was written from the CI run of 828dc2a, with the generator's fix for mismatch-sample corners applied after that run |
| `make gds` | draws the sampler bank front into `build/gds/samp_bank_front.gds` |
| `make extracted` | extracts the drawn block and merges its parallel devices |
| `make layout CORNER=tt` | the above, the block's sign-off, the lane on the extracted block, and `doc/layout.png` |
| `make signoff` | `signoff run` on each configuration in `signoff/` |

`signoff` judges every row of the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet, each with its reason.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, hand-written for ngspice; `sampler_bank`, `phase_decision`, `rx_cml` and `rx_slice` are the parents |
| `benches/` | block benches (ngspice decks and short scripts), the lane bench and their measurement code |
| `ami/` | the IBIS-AMI library in C++, its Makefile, and the AMI parameter file with its generator (`doc/ami.rst`) |
| `channel/` | the channel generator, its generated netlist and the channel's COM |
| `flow/` | the logic's OpenROAD flow settings, constraints, its bench and the netlist run |
| `ibis/` | the receiver pin runs, the IBIS file and its generator |
| `layout/` | the script that draws the sampler bank front, the configuration that extracts it, and the merge of its extraction |
| `model/` | the link, the receiver model, the statistical eye, the model bench and the RTL loop driver |
| `rtl/` | the receiver's logic in SystemVerilog |
| `tb/` | the logic's cocotb bench |
| `corners/` | the crossed corners, run outside CI |
| `signoff/` | the sign-off configurations (the slice, and the drawn bank alone), the locked limits and the pending list |
| `tests/` | tests of the project's own code, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator, design review, design notes and plots |
