Jitter tolerance trials and the pull-in to 200 ppm
==================================================

The jitter bench (``benches/jtol.py``) closes the RTL's loops around the receiver model
at ss and looks, at each jitter frequency, for the largest sinusoidal jitter whose data
instants stay inside the 1e-12 bathtub of the statistical eye while the loop tracks
200 ppm. A trial passes when, over its judged window, the sequencer stays in ACQUIRE,
CHECK or READY, the PRBS checker counts no error while it runs, and every data instant
lies between the bathtub's walls.

In the first cut every trial was its own loop run from reset, with the jitter on from
the first bit. Hand runs on the typical link gave these results:

- At 100 MHz, 0.1 UIpp passed, but 0.30 and 0.40 UIpp failed with checker errors. In the
  0.1 UIpp run the frequency register stood at -1.63 codes a cycle after 3800 CLK250
  cycles, close to the -1.64 that 200 ppm needs. With 0.30 and 0.40 UIpp it stood at
  -1.16 and -0.61, and the phase error still swept the whole UI. Large jitter lowers the
  bang-bang detector's gain, so the frequency path was still pulling in when the window
  was judged. The trials measured the pull-in, not the tolerance.
- With 1 UIpp at 0.3 MHz the sequencer stayed in ACQUIRE for all of 7800 cycles,
  although its frame-mean phase error, read every 300 cycles, was below 0.07 UI from
  2700 cycles on. A trial could not ask for READY.
- Each trial cost 4000 to 8000 cycles, almost all of it calibration and pull-in.

The bench now trains once, from reset, with no jitter, and then runs every trial in the
same simulation. A trial switches the jitter on at a zero crossing of
the jitter before it, so the launch times stay continuous, waits one jitter period (at
least 200 cycles) and judges the next two (at least 400 cycles). A trial in which the
loop loses track is followed by 2000 cycles with no jitter. Each frequency gets four
trials. The first is at the required amplitude, and each later one is aimed at 0.01 UI of
margin from the margins of the trials before it. The figure is the highest amplitude
that was run and passed. On the typical link the 20 trials took 21.5 k cycles and
32 CPU seconds of simulation. A trial's pass criterion does not ask for READY.

The loop driver records one phase error a CLK250 cycle, the mean over the frame's 64
data instants. Over 4 ns that mean keeps sin(0.4 pi)/(0.4 pi) = 0.76 of a 100 MHz swing,
so the bench reads the lowest and highest phase error of each frame from the receiver
itself.

At 0.3 MHz the tolerance is set by the loop's slew rather than by the eye. In the ss run
on the first front end, 1.16 UIpp passed with 0.07 UI of margin, while 1.27 UIpp lost
track and gave checker errors. On the re-biased front end at ss (boost 1), 1.20 UIpp
passed with 0.094 UI of margin, while 1.37 and 1.44 UIpp gave checker errors.

Training first ran a fixed 3500 cycles. In the ss run on the first front end, with the
first lock detector, the sequencer was still in ACQUIRE when the trials began and reached
CHECK only at cycle 7500, so the PRBS checker judged none of the trials before it. After
the lock detector was made stricter (``logic-false-lock.rst``) an ss run reached CHECK at
cycle 16204, late in the high-frequency trials. Training now runs at least 3500 cycles and on until the
sequencer is READY, at most 16000 cycles, and the bench fails if READY is not reached. At
ss it reached READY after about 4000 cycles, so the checker counts errors through every
trial.
