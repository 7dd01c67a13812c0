Converter comparator
====================

The first cut of ``cml2cmos`` followed its HBT pair and taps with a 2 um NMOS
pair at 0.2 mA, a PMOS mirror, 3 um speed-up capacitors and 0.5/1 um output
inverters. A hand run at tt, with one converter on CML data levels and one on
the divider clock, showed 150 to 190 ps of delay and a converted 2 GHz clock
that stayed high for 204 ps out of 500 ps. The small inverters on the slow
comparator output were most of that delay.

The pair and the mirror are now 4 um, the tail carries 0.3 mA, the capacitors
are 5 um and the inverters 1/2 and 2/4 um. The same run gives 137 to 150 ps at
tt and a clock high for 250 ps, and 217 ps at ss. The delay stays long, but the
data and the clock both pass through this cell, so most of it cancels at the
first CMOS stage.

At ss and ss_cold the common source of the comparator sits at 0.19 V and 0.16 V,
below the 0.3 V that the vgn unit needs to hold its current, so the tail
carries less than 0.3 mA there. The converter still switches with 160 to
210 ps of delay. A higher tap (0.47 of the collector instead of 0.43) lifts the
source by 50 mV but pushes the pair towards its linear region and leaves the
clock high for only 150 ps at ss, so the tap stays at 0.43.

The tap and the NMOS pair described here were later replaced. With VCC at 2.625 V and VDD
at 1.14 V the tap followed VCC into the pair's linear region and the converted clock
stopped. The converter now folds the pair's currents into the 1.2 V domain through hv PMOS
common gates and compares them in a current mirror (``demux-skewed-supplies.rst``).
