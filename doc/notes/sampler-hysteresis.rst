Sampler memory of its last decision
===================================

Hand runs of benches/sampler.sp at tt (schematic) applied 50 mV to one clock edge and a
small input of the other sign to the next. Up to 1.5 mV, the second decision repeated the
first. The master had tracked the new input correctly. When the slave opened, its output
started to move, and the swing coupled through the base-collector capacitance of the slave
input pair into the master outputs, toward the old state.

Each latch now carries two dummy npn13G2 with base and emitter tied, base on dp with
collector on qp and base on dn with collector on qn. The output swing then couples equally
into both inputs. With the dummies, the same two-edge test moves the threshold by less than
0.25 mV.

Self-heating adds a slower memory. An input held for nanoseconds leaves one input
transistor a few kelvin warmer (the thermal time constant of an Nx=1 device is about 5 ns),
which offsets the pair by millivolts. A testbench should therefore hold its data at zero
differential for the operating point, as benches/sampler.sp does. In the lane, expect some
thermal offset after long runs of equal bits.
