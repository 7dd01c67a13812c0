MUTE switch on-resistance
=========================

The MUTE switch in ``rx_term`` was meant to short the pads with 20 ohm or less.
That is out of reach within the pad capacitance budget. The pads sit near
VCC - 0.8 V, so an sg13_hv_nmos with its gate at VCC barely turns on, and only an
sg13_hv_pmos with its gate at vss can serve. At 0.4 um length that device gives
about 13 kohm um of on-resistance and adds 0.32 fF per um of width to each pad
when it is off. A 20 ohm switch would need about 650 um and 210 fF at each pad.

The first cut had its nwell at VCC and 200 um of width. A run of the ``rl`` deck
in schematic gave 56 ohm at tt and 136 ohm at ss, because the 0.8 V of body bias
raises the threshold. The nwell was then tied to vcm, which removes the body
effect. The switch now measures 40 ohm at tt and 75 ohm at ss (``rl`` bench,
schematic, printed as the mute switch on-resistance), with 192 fF at each pad at
tt and 210 fF at ss and ``rl.rl_db`` of 12.6 dB at tt and 9.5 dB at ss.

The switch only has to hold ctle1's inputs together while the line is idle
during offset calibration. In the offset bench, which searches with MUTE set on a silent
line, every data sampler of the ten mismatch samples trimmed to 2.01 mV or less
(offset-bench.rst).

Once vcm moved to 0.37 V below VCC (``front-ctle-stress``), the pads lifted the
switch's source and drain with it while its gate stays at vss. The switch now measures
33 ohm at tt, 56 ohm at ss, 23 ohm at ff and 41 ohm at ss_cold (``rl`` bench,
schematic, printed as ``mute_ohm``), with ``rl_db`` of 13.1 dB at tt and 9.9 dB at ss.
