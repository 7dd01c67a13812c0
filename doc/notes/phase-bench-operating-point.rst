Operating point of the phase bench
==================================

The phase bench holds about 680 npn13G2 with self-heating, eight sampler masters with
their trim cells and five CML 1:2 demuxes whose clock is held at a fixed level, so that
their inputs load the sampler and realign outputs as in rx_cml. ngspice finds its operating
point by true gmin stepping after the dynamic gmin stepping fails, in 15 to 25 s.

With the demux clock held high (ckp 250 mV above ckn), that search failed at tt once the
bias block and the sampler master had their latest changes: true gmin stepping, source
stepping and the transient operating point all failed, the last with "Timestep too small"
and NaN on the bias block's nodes. The same deck found its operating point at ss, ff and
ss_cold. Runs of the operating point alone ruled out the following as fixes at tt: a 1 Gohm
shunt on every node (on or off), nodesets on the bias lines, on every holding latch or on
both, gmin 1e-11, noopiter, itl1=500, a gmin ladder of 20 steps and a transient operating
point (optran) with 1 ns steps over 200 ns, which failed at ss instead. KLU found no
operating point at all. Removing the demuxes, or keeping only those on the realign outputs
and the call, let it converge or not with no pattern that isolates a cause.

With the demux clock held low, the operating point converged at all four corners with the
final cells (tt 22 s, ss 26 s, ff 25 s, ss_cold 22 s), and the bench holds it there. Each
demux input still presents one tracking and one holding input pair, as with the clock high.
A change to any cell on the bench can move this again, so the operating point is the first
thing to look at when the bench stops before its transient.
