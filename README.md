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

## Results

Every figure below is from a transistor-level run of the hand-written schematics (no layout is
drawn or extracted yet), made on 2026-12-20 with `signoff sim signoff/sawrex.toml BENCH --corner C`
(one bench at one corner), or from the full specification that `signoff run` simulated as the
reference of its fault check on the same day. Corners: tt (2.5 V / 1.2 V, 27 °C), ss (2.375 V /
1.14 V, 105 °C), ff (2.625 V / 1.26 V, 0 °C), ss_cold (2.375 V / 1.14 V, 0 °C).

| figure | tt | ss | ff | ss_cold | limit | run |
|---|---|---|---|---|---|---|
| lane errors, PRBS7 at 16 Gb/s through the channel (SDD21 −15 dB at 8 GHz) | 0 | stops ¹ | 0 | 0 | 0 | lane bench |
| lane bits compared | 144 | | 144 | 144 | ≥ 127 | lane bench |
| lane phase calls that differ from the rule (groups) | 0 (39) | | 0 (39) | 0 (39) | 0, counted in the errors | lane bench |
| eye at the sampler inputs, mVppd / UI | 444 / 0.898 | | 0YE | 461 / 0.884 | ≥ 70 / ≥ 0.40, at ss | lane bench |
| pads' DC difference, mV | 2.8 | | 2.5 | 2.9 | ≤ 10 | lane bench |
| energy, lane plus ten CMOS 1:8 and the ÷8 chain, pJ/bit | 13.9 | | 0N | 12.6 | ≤ 22, at tt | lane bench |
| model eye against the transistor eye, height / width, % | 18.2 / 0.02 | | 13.1 / 7.1 | 16.9 / 0.52 | ≤ 20 / ≤ 20 | lane bench |
| first model's choice, BOOST / rotator code | 7 / 25 | 6 / 26 | 7 / 24 | 7 / 25 | | lane bench, model part |
| lane deck CPU time, s | 540 ² | | 888 | 722 | ≤ 480, at tt | lane bench |
| demux errors / bits (CMOS 1:8, 2 Gb/s a stream) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / ≥ 127 | demux bench |
| demux CML capture setup / hold, ps | 75.0 / 79.6 | 77.9 / 74.8 | 72.2 / 82.1 | 76.6 / 77.5 | | demux bench |
| demux CMOS first-stage setup / hold, ps | 230.7 / 260.6 | 327.2 / 142.1 | 149.6 / 326.8 | 315.8 / 157.2 | | demux bench |
| phase decision: calls against the rule (48 groups) | 0 | 0 | 0 | 0 | 0 | phase bench, rule part |
| phase decision: worst capture setup / hold, ps | 60 / 34 | stops ³ | 60 / 22 | 60 / 33 | ≥ 30 / ≥ 30 | phase bench |
| sampler offset trim at code −16 / +15, mV | −25.5 / +23.8 | −26.2 / +24.5 | −24.7 / +22.9 | −26.6 / +24.9 | ≤ −24 / ≥ 22.5 | sampler bench |
| sampler trim step farthest from 1.5 mV, mV | 1.74 | 1.76 | 1.69 | 1.85 | 1.05 to 1.95 | sampler bench |
| sampler clock-to-output, ps | 18.8 | 27.3 | 14.1 | 21.2 | | sampler bench |
| sampler aperture, ps | 16.2 | 20.4 | 12.9 | 17.3 | | sampler bench |
| differential return loss, 50 MHz to 8 GHz, dB | 12.6 | 9.5 | 12.9 | 12.1 | ≥ 8 | rl bench |
| CTLE peaking over DC, BOOST 0 to 7, dB | 4.0 to 12.7 | | | | | ctle bench |

¹ At ss the lane deck stops at 2.41 ns with "Timestep too small" after a self-heating node
of an npn13G2 turns NaN (`doc/notes/lane-timestep-nan.rst`).

² Measured with seven other simulations on the eight cores; the deck misses the 8 CPU minutes
it is allowed (`signoff/pending`, key `lane-cpu`).

³ The full phase bench stops at ss in one of its margin searches with "Timestep too small"
after a self-heating node of an npn13G2 turned NaN (`doc/notes/lane-timestep-nan.rst`). The
searches that finished before the stop gave 66 / 84 ps (realign) and 54 / 66 ps (window
comparator) of setup / hold.

Runs: the demux bench at tt, ff and ss_cold ran before the deck was switched to KLU, at ss
after; the phase, sampler and rl figures come from the reference run of the fault check; the
ctle figure from its own run at tt. Blank cells were not run.

The lane bench (`make lane`, or `signoff sim signoff/sawrex.toml lane --corner tt`) first runs
the front end and one sampler at the corner, lets the first model (`model/`) choose BOOST and
the rotator code from the channel and the CTLE responses, then runs the whole transistor lane
for 224 UI: a PRBS7 transmitter through 50 Ω a side and the generated channel
(`channel/channel.sp`) into `rx_cml`, with four 4 GHz clock pairs through 50 Ω and one CMOS
flip-flop on each converter output. It compares the bits at the CML 1:2 outputs with the
bits sent, applies the vote rule to the transistor samples of every group and counts each
call that differs, and measures the eye at the sampler inputs, the pads' DC level and the
power. These are schematic figures from 144 bits a corner, far too few to say anything about
a low error rate.

Not built yet, and listed in `signoff/pending`: the SystemVerilog logic (so the lane's boost and
rotator codes come from the first model, not from loops closed by the logic), the statistical
model, the IBIS-AMI models, the drawn sampler bank and its extraction, the logic's flow, the
datasheet, and the benches for trimmed offset, sampling instants and jitter tolerance.

### Deviations from the plan

- The channel netlist is a vector fit of each mode around a lossless delay line, not an RLGC
  ladder: the ladder met the accuracy checks but cost about 900 CPU s per 15 ns
  (`doc/notes/channel-ladder-cost.rst`). Its DC value is pinned to the line's own
  (`doc/notes/channel-dc-shunt.rst`).
- `rx_cml` is the parent of everything down to the converters, and `rx_slice` adds the CMOS
  ÷8 chain and the ten 1:8 demuxes. The lane deck runs `rx_cml` with one CMOS flip-flop on
  each converter output; no bench runs the whole `rx_slice` yet.
- The CMOS first stage captures on the converted ÷2 edge, delayed by the CMOS clock drivers to
  mid-bit (`doc/notes/demux-cmos-capture.rst`).
- The MUTE switch measures 40 Ω at tt and 75 Ω at ss, not the planned 20 Ω
  (`doc/notes/front-mute-switch.rst`).
- The sampler aperture is 13 to 20 ps over the corners, against 5 ps in the plan
  (`doc/notes/sampler-aperture.rst`).

### Run time

The lane deck's CPU time at each corner is in the table above, from runs beside other
simulations. In the CI run of commit dffbd0c on a clean clone with an empty HOME (`.ci/run`,
2026-12-20), with all eight cores busy, the lane deck took 852 CPU s at tt, 1213 s at ff and
907 s at ss_cold, and stopped at ss; the tt deck is allowed 480 CPU s. That `.ci/run` took
2816 s (47 minutes) on 8 cores, of which `signoff run` spent 2594 s on the specification and
168 s on the fault; the target is 30 minutes. The demux bench (about 21 minutes a corner) and
the full phase bench (up to 21 minutes a corner) are the longest runs. Its verdict was
SIGNOFF OPEN: row prbs_tt met, and every failure on the pending list.

## Using it

You need the tools of this machine on PATH: ngspice 45, Python 3.11 and `signoff`, the project's
sign-off command. The Makefile makes a virtual environment in `.venv` from `requirements.txt` on first
use.

| command | what it does |
|---|---|
| `make check` | the test command: the tests of the benches' measurement code and of the channel |
| `make lane CORNER=tt` | PRBS7 through the channel into the transistor receiver; prints the errors and the bits compared at the CML 1:2 outputs |
| `make demux CORNER=tt` | the CML ÷2, a CML 1:2, the converters, the CMOS ÷8 chain and one CMOS 1:8 with PRBS at 2 Gb/s a stream |
| `make channel` | rebuilds `channel/channel.sp` from `channel/make_channel.py`, checks it and draws `doc/channel_loss.png` |
| `make signoff` | `signoff run` on each configuration in `signoff/` |

`signoff` judges every row of the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet, each with its reason.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, hand-written for ngspice; `sampler_bank`, `phase_decision`, `rx_cml` and `rx_slice` are the parents |
| `benches/` | block benches (ngspice decks) and `lane.py`, which serves as bench `model` and bench `lane` |
| `channel/` | the channel generator and its generated netlist |
| `model/` | the link model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own measurement code |
| `doc/` | design review, design notes and plots |
