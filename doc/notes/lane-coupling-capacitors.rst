Board coupling capacitors at the transmitter
============================================

The lane deck first placed the 100 nF coupling capacitors between the channel and the
pads. With the operating point converged, the transient stopped within its first 20 fs
with "timestep too small", pointing at a sampler latch or at a node of the channel's
mode-splitting sources. The same deck without the channel ran, and so did the receiver
with the channel and the capacitors at the transmitter end of the line.

The channel netlist is a vector fit whose two ends are ideal transformers of controlled
sources. A series capacitor between such a port and the pads' nonlinear load leaves the
transient without a consistent first step. The capacitors now sit between the bench
transmitter and the channel, where a board also places them, and the pads take their
level from vcm through the channel's DC path. The transmitter still starts at 0 V
differential for the operating point, so the capacitors hold no offset.
