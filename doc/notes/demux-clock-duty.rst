Duty cycle of the CMOS clock
============================

With the clock flip-flops fixed, the ``demux`` bench at ss still failed: 50 of
136 compared bits were wrong. From the ninth word on, ``cmos_demux8`` put out
all ones, because its shift register had stopped. At the flip-flop clock pins
the 2 GHz clock was high for only 133 ps out of 500 ps, with edges of about
100 ps, too short to write the slave latches. The converter delivers 219 ps of
high phase at ss, and each buffer then shortened it, because its first
inverter, with a PMOS twice the NMOS, switches above mid-supply at ss and saw a
slow edge. Larger drivers made it worse, since they slowed the edge at the
input of the next buffer.

The first inverter of each clock buffer in ``cmos_div8`` and ``cmos_demux8``
now has a PMOS 1.5 times its NMOS. A hand run of the divider, the clock
converter and both CMOS blocks gives a high phase of 240 ps at ss, 265 ps at
ss_cold, 287 ps at tt and 295 ps at ff at the flip-flop pins.
