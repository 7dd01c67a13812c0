Bias generator first cut
========================

The first cut of ``bias`` fed the vgn diode (sg13_lv_nmos, w=4u l=0.5u) from an
npn13G2 unit. An npn only sinks current, so nothing charged the diode and a hand
operating-point run of the block at tt left vgn at 13 mV with the npn saturated.
The unit now sinks 0.1 mA from an sg13_hv_pmos diode, and a matching hv PMOS
(w=20u l=1u) pushes the copy into the vgn diode. A unit tail biased from vgn
then carries 91 uA at 0.3 V, 99 uA at 0.5 V and 105 uA at 0.75 V of drain
voltage at tt.

The same cut put the reference npn at about 1.6 V collector to emitter at tt,
because its collector sat two VBE above vss, and the beta helper at 1.72 V at
ff, because its collector was tied to VCC. A 4 kohm rppd resistor now drops the
reference collector and a diode-connected npn13G2 drops the helper collector.
The ``ctle`` bench (schematic) reports ``vce_max`` of 1.24 V at tt and 1.20 V at
ss over every HBT of the front end, and a hand run of the same deck at ff gave
1.49 V.
