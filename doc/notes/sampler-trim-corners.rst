Trim step over corners
======================

The first trim reference mirrored the 0.1 mA vgn unit into the trim cells. DC sweeps of
samp_master in track mode (hand runs at tt, ss, ss_cold and ff, schematic) gave steps of
1.85, 2.21, 1.78 and 1.67 mV. That 32% spread cannot fit inside 1.5 mV ±30% while the
range still reaches -24 mV at the corner with the smallest step.

The input-referred step is the trim current times 2VT/I plus the emitter resistance of the
input pair, and both grow at hot and slow corners. The reference is now an npn13G2 on vbh
with 1 kohm of rsil in its emitter, mirrored through lv PMOS to the unit cells. Its current
follows 1/rsil, which falls at hot and slow corners by about as much as the step would
rise. The same sweeps then gave 1.60 to 1.81 mV a step at all four corners.

Note that the unit scale was set afterwards from the transient testbench, because the
dynamic step is larger than the DC sweep shows (see the note on the trim step).
