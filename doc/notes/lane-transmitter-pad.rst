Bench transmitter pad at its bias
=================================

The lane bench's transmitter drives each line from 50 ohm through a pad that carries the
kit's diodevdd_2kv and diodevss_2kv and an added capacitor. The model's source pole uses
a 200 fF pad, so the bench pad must measure 200 fF where it works, at the transmitter's
1.0 V common mode.

The first lane added 137 fF to the 63 fF that the two ESD diodes give at zero bias. At
1.0 V both diodes are reverse-biased. An ac run of the bare pad through its 50 ohm source
at 8 GHz gave 45.7 fF at tt, so the pad was 183 fF, and the bench was kinder to the
receiver than the model.

The lane bench now sizes the added capacitor at every corner. It runs the ac of the bare
pad at its bias, then of the pad with the difference to 200 fF added. The kit scales
cparasitic with its capacitor corner (1.10 times at wcs), so the bench divides by the
scale that this trial shows, rounds up to 0.1 fF, runs the ac of the finished pad and
prints it as ``pad_capacitance_ff``. The bench stops if the finished pad is not within
200.0 to 201.0 fF. A first lane run at ss that sized the capacitor without the scale gave
215.3 fF. Tests in tests/test_lane.py check that a 100 fF capacitor adds exactly 100 fF to
the measured pad, and that the sized pad is 200 fF with the typical and the wcs
capacitors.
