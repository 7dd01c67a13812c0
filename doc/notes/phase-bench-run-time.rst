Run time of the phase bench
===========================

The phase bench (benches/phase.sp) drives the phase decision from eight transistor
samplers, each sampler master and slave on its own clock buffer with the sampler bank's
wire loads and its own data source through 50 ohm. Each slave output carries its real
load: the realign flip-flop, the decoder bases, 100 um of wire and, for D2, D3, the
realign outputs and the call, the input of a CML 1:2 demux. The realign flip-flops, the
comparators and the call latch each take their clock from a buffer of their own, loaded
to the total of a second clock buffer in rx_cml.

The earlier bench ran its rule sequence as one 12.5 ns transient and then eight margin
searches by bisection, each trial a 2.1 ns transient with an operating point of its own.
That took up to 21 CPU minutes a corner, against 5.

A 1.5 ns run of the loaded bench at tt, with ``rusage`` before and after, shows where
the time goes. The operating point took 18 s and 2051 Newton iterations (dynamic gmin
stepping fails, true gmin stepping succeeds). The transient took about 14 ms an
iteration for 8176 equations, 55% of it in device evaluation, at about four iterations a
time point. Three changes did not speed up the operating point: KLU found none, itl1=500
took 2851 iterations and dropping the 1 Gohm shunt on every node took 2848. The shunt has
since gone for another reason (phase-bench-operating-point.rst).

The bench therefore runs one transient with one operating point, and the rule groups
come first. The margins follow in trial groups. A trial moves the capturing edge of one
capture clock in one group, earlier for setup and later for hold, and three trials that
cannot disturb one another's capture share a group, so six shifts for six margins take
12 groups. The check (benches/phase_check.py) judges each capture at its own outputs,
so a failure downstream of a trial is not counted against it. The data sources change on
the clock edges and the shifts put at least one corner of every moved edge on a corner of
the fixed ones, which keeps the number of breakpoints down.

Separate runs for the rule (16 groups) and for nine shifts took 150 s and 226 s at tt.
The single run now holds 12 rule groups, a lead group and six shifts (20 to 73.75 ps) in
12 trial groups, 7 ns in all. Run with ``signoff sim`` beside the other members'
simulations, it took 137 s at tt, 182 s at ss, 208 s at ff and 216 s at ss_cold (cpu_s,
schematic), under the 5 CPU minutes. A run at ss_cold with 16 rule groups and eight shifts
had taken 437 s on a fully loaded machine, so the figures move by up to a factor of two
with the load. The price is the resolution of the margins, which are known to the spacing
of the shifts (8.75 to 11.25 ps), with 73.75 ps as the largest shift tried.
