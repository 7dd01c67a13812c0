Operating point of the whole lane
=================================

The first transistor lane deck at tt never reached its transient. The operating point
failed in direct iteration, in gmin stepping and in source stepping, and the transient
operating point that ngspice tries last ran for more than 15 CPU minutes without an end.
Each part of the slice converged on its own: the front end with the sampler bank and the
phase decision in 33 s, the divider, demux and converters in 4 s.

The bias block closes a loop from vbh through an hv PMOS mirror into the vgn diode, and
every tail of the slice hangs on vbh or vgn. From a start at zero, Newton iteration on the
whole lane does not find that loop's state. The lane script now runs the bias block alone
first and gives its vbh, vgn and vcm, and vcm on both pads, to the lane deck as nodesets.
With those, true gmin stepping converges in about 20 s.

KLU needs more than that. With a 1 Gohm shunt on every node, gmin stepping under KLU
failed on one netlist and passed on the next, and a 100 Mohm shunt failed as well. A
10 Mohm shunt (``rshunt=1e7``) passed. It draws about 0.2 uA a node from the supplies,
which the energy figure includes.

KLU stopped converging once the channel's DC shunt was removed (see
channel-dc-shunt.rst) and vcm sat at its true level, 130 mV higher than before. At tt,
direct iteration, both gmin steppings and source stepping failed. A 1 Mohm shunt let KLU
converge, but moved vcm by 44 mV, and giving KLU the whole solution of a default-solver
run as nodesets or as initial conditions still ended in gmin stepping that ran for more
than ten CPU minutes. The default solver converges at tt (99 CPU s) and at ss (118 CPU s)
through true gmin stepping, so the lane deck now uses it and keeps the 10 Mohm shunt.

Once the front end moved the pads to VCC - 0.37 V, the tt lane found no operating point
again: direct iteration, both gmin steppings, source stepping and the transient operating
point all failed, the last on the bias block's xq1. ngspice's transient operating point
with a supply ramp (``optran 0 0 0 100p 60n 10n`` and ``optran 0 0 0 20p 40n 5n``) failed
the same way after about 540 CPU s. With the earlier bias block and the new CTLEs the
lane converged in 31 CPU s, and with the new bias block and the earlier CTLEs in 27 CPU s.
Nodesets for both CTLE stages' outputs and emitters let one tt deck converge (57 CPU s)
but not the next, after other blocks had changed.

The bench fed IREF from an ideal 100 uA source. On its own the bias block holds IREF near
1.7 V, but during gmin stepping nothing bounds the node, and the 10 Mohm shunt alone
would let 100 uA lift it by 1000 V. With IREF from a 7.95 kohm resistor to VCC the same
deck converged in 33 CPU s. The lane deck now takes IREF from a 100 uA reference
mirrored by two sg13_hv_pmos devices from VCC, as a chip's reference would deliver it,
and converged in 57 CPU s with 99.7 uA out of the mirror at 1.71 V. The bench also runs
the bias block, rx_term and both CTLE stages alone at the corner (``front_levels`` in
benches/corner.py) and gives their levels to the lane deck as nodesets.
