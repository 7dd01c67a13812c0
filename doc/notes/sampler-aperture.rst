Sampler aperture against the timing budget
==========================================

The timing budget in the architecture plan carries 5 ps of sampler aperture. The sampler
testbench (schematic) prints aperture_ps = 16.2 at tt, 20.4 at ss and 17.3 at ss_cold.
This is the 10-90% width of the master's decision against the data edge time, with the
20 ps data edge taken out in quadrature.

The width follows from the time constant of the master outputs in track mode, about 7 ps
at tt (208 ohm on roughly 35 fF). The sampling function is then close to a decaying
exponential, whose 10-90% width is 2.2 time constants. Halving it needs half the load
resistance at twice the current for the same swing, or much less capacitance on qp and qn
than the input pair, the regeneration pair, the neutralization dummies, the trim cascodes
and the slave input now add.

The first cut leaves this open. The model should take the printed aperture rather than the
5 ps of the plan, and the timing margin at 1e-12 has to be checked with it.

With the input and regeneration pairs built from two instances a side (see the note on the
offset spread), the sampler testbench prints aperture_ps = 19.2 at tt, 22.7 at ss, 16.5
at ff and 20.2 at ss_cold.
