Receiver pin sweeps for the IBIS model
======================================

The IBIS model describes each receiver pin (RXP, RXN) by C_comp and two clamp tables,
taken by ibis/pin.py from ngspice runs of rx_term with ctle1 and ctle2 behind it and
the bias block setting vcm. You can run it at one corner with ``make ibis CORNER=ss``.
It prints ``c_comp_ff``, ``vcm_v``, ``r_term_ohm`` and the clamp currents at a few pin
voltages, and writes corner.json beside its logs.

How the pin is measured
-----------------------

C_comp and the termination come from odd-mode runs, in which RXN is driven opposite to
RXP about the pads' bias, as the line's differential signal drives them. The 50 ohm
legs then meet at a still vcm. C_comp is the imaginary part of the pin's admittance
over 2 pi f at 8 GHz, with MUTE released and boost 0. The termination's resistance and
level are a straight-line fit to a sweep of 0.2 V either side of the bias.

The clamp tables come from sweeps of RXP alone, with RXN left on its leg as on the
AC-coupled board. [POWER Clamp] is the current of the ESD diode to VCC (diodevdd_2kv)
read from the device. [GND Clamp] is the rest of the pin current with the leg's own
current replaced by a straight line through the odd-mode level and resistance. The
termination therefore sits in [GND Clamp], for the reason given in
ibis/write_ibis.py. The package is zero in the file, because the channel model holds a
package at each end.

Results
-------

The figures below come from the ibis bench runs of the schematic (with the front-end and
sampler block runs) that wrote the committed ibis/sawrex.ibs. The clamp currents are
the file's rows, and vdiff is the sampler sensitivity over the front end's gain at
boost 0. The CPU time is that of the pin deck alone.

====== ======== =========== ======= ================ ========================= ======= =========
corner C_comp   termination level   GND clamp at 0 V POWER clamp 1 V above VCC vdiff   pin deck
====== ======== =========== ======= ================ ========================= ======= =========
tt     179.8 fF 49.82 ohm   2.125 V -42.66 mA        9.84 mA                   2.23 mV 1.2 CPU s
ss     193.5 fF 70.02 ohm   1.993 V -28.45 mA        17.03 mA                  9.53 mV 9.3 CPU s
ff     170.1 fF 39.67 ohm   2.256 V -56.87 mA        7.54 mA                   0.71 mV 1.9 CPU s
====== ======== =========== ======= ================ ========================= ======= =========

The file's [Diff Pin] vdiff is the largest of the three (9.53 mV, ss). pyibis-ami 10.1
parses the file with no warning and reads an input impedance of 49.8 ohm at the pads'
bias.

What the runs showed
--------------------

- An odd-mode sweep over the whole table range gave wrong clamp currents. Once RXN,
  driven opposite, rose above VCC, the MUTE switch (gate at VCC, well tied to vcm)
  conducted from RXN into RXP: at tt, with RXP at 0.13 V, the pin drew -61.9 mA where
  its 50 ohm leg accounts for -40.2 mA. The clamp tables are therefore taken from
  single-pin sweeps.
- In a single-pin sweep vcm follows the pin at about 0.88 V/V, because the bias block
  feeds it through 375 ohm. The leg's current in that sweep is 9 times smaller than in
  the odd mode, which is why it is replaced by the odd-mode line.
- A single-pin sweep above VCC stopped with "Timestep too small" on the bias block's
  feedback transistor (xbias.xq1): at 4.80 V at ff and at 5.35 V at tt. The MUTE
  switch's well lifts vcm with the pin (3.8 V at a 5.3 V pin at tt), so vcm sits far
  above VCC. A DC iteration limit of 200, a 0.005 V step and gmin of 1e-10 each
  stopped within 20 mV of the same place at ff. The same deck without KLU ran to
  5.325 V (2 x VCC at ff) with vcm at 4.5 V, but took 33 CPU s against 2. The sweep
  therefore stays under KLU and stops 2 V above VCC, and [POWER Clamp] starts there
  instead of at 2 x VCC.
- The eight sampler masters on ctle2's outputs moved C_comp at tt by 1e-5 of its value,
  but their operating point needs gmin stepping, and the deck took 28 CPU s instead
  of 1.5. ctle2 therefore drives its estimated wiring only.

Limits of the model
-------------------

IBIS has no node for vcm, so the common mode sees each pin's 50 ohm to a fixed level.
On the chip vcm is held by 2.4 pF and the bias block's 375 ohm, so the model's common
mode is stiffer than the chip's below a few gigahertz. The differential termination, which
the link uses, is the same in both.
