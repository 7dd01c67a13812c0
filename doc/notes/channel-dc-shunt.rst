Channel common mode at DC
=========================

The lane deck's operating point put the receiver's common mode 130 mV below the level
that the bias block gives alone (1.627 V against 1.756 V at tt, 1.420 V against 1.554 V
at ss). A run of the generated channel alone, with both receiver pads held at 1.6 V
through 50 ohm and the transmitter end open, drew 171 uA: the netlist had a shunt of
about 9.4 kohm to ground, which a stripline does not have.

Cause: the vector fit of each mode starts at 1 MHz and leaves the value at DC free. The
even mode's fitted S-parameters at DC were off by about half a percent, which in the
realised netlist is a conductance to ground. The ac checks start at 10 MHz and the
pulse check is differential, so neither saw it; vcm comes through 750 ohm in the bias
block, so the leak pulled it down.

Fix: after the fit, make_channel.py moves the constant term of each fitted entry so
that the response at DC equals the line's own (taken at 1 kHz). The generator now also
runs the DC deck and fails when the common-mode current exceeds 1 uA; the regenerated
netlist draws 0.006 uA. The differential and common-mode ac checks and the pulse check
still pass with the same limits (worst ac error 0.03 dB, pulse RMS difference 0.03%).
Tests of the DC comparison in tests/test_channel.py include a netlist with a 10 kohm
shunt on each line, which must fail.
