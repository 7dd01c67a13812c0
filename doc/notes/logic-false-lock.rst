False lock of the CDR filter during pull-in
===========================================

``cdr_filter`` reports lock when the call balance summed over 64 cycles of 125 MHz stays
small in consecutive windows, and the sequencer then leaves ACQUIRE for CHECK. The sum of a
window is at most 2048 (32 calls a cycle), and it is also the window's step of the
frequency register in units of the integral gain.

The first version asked for two windows in a row within 256. On a first refit of the
typical link to the re-biased front end (boost 4), the loop case ``tracking_plus_200ppm``
(logic bench, seed 12, the receiver model at +200 ppm) failed with 10452 errors in
200320 bits. Its trace shows the sequencer in CHECK at cycle 1500 and in READY by cycle
2700 of CLK250, while the frequency register still stood at -0.37 and then -0.91 codes a
cycle against the -1.64 that 200 ppm needs. The loop was still slipping cycles, and the
checker met errors in READY until the register settled near cycle 3900.

The window sums read from the frequency trace explain it. In pull-in they ran from -1822
to +134, mostly between -200 and -800, but a slip turns the calls round for a while, and
single windows of -8 and +78 occurred. Two such windows in a row pass a limit of 256.
Once locked, every window of the three tracking and bring-up cases stayed within 52.

The filter now asks for four windows in a row within 96. On the same link and seed the
sequencer stayed in ACQUIRE until cycle 4300, when the frequency register stood at -1.639
codes a cycle, and the case passed with no error in 200 k bits. On the final typical link
(boost 3) both tracking cases reached CHECK at cycle 3916 with the register within 0.001
codes of its final value, and every window in READY stayed within 40. The time to lock
grows by two windows (about 1 us), which is small against the ACQUIRE time-out of 8192
cycles. With the frequency path off, as in the case ``acquire_time_out``, the filter
still never reports lock.

The unit case ``lock_needs_four_quiet_windows`` (``tb/cases.py``, synthetic calls) checks
the rule. With a call balance of 0 and of +96 a window, ACQUIRE lasts exactly 256 cycles
of 125 MHz, and with +128 a window it ends on its time-out.
