Loop latency from the transistors
=================================

The CDR loop on the model waits a number of CLK250 cycles between the sampling of a frame
and its arrival on DATA. That count is now measured on the transistors at the corner of
each run, in place of the earlier estimate of two cycles.

Definition
----------

The latency is the time from the sampling edge of a frame's oldest bit (D0 of its first
group, taken as pair 0 rises) to the CLK250 rise that puts the frame on DATA. The bit goes
through its realign flip-flop, the CML 1:2 demux on r0, the converter, the eight stages of
the CMOS 1:8 and its word register. The logic registers DATA on the next CLK250 rise, and
the model's loop driver hands a frame to the RTL the same number of whole cycles after it
samples it, so the count of cycles is the latency rounded up
(``benches.demux_timing.clock_cycles``). A latency within 1 fs of a whole number of
cycles keeps that number. The loop takes whole cycles only, because the model samples a
frame with one rotator code.

The VOTE bits take the call path, which leaves the CML 1:2 later than the data. Their
latency is not measured here, and the model gives them the latency of DATA.

Measurements
------------

The demux bench times every word output against the CLK250 rise before it in its bits run
and prints the earliest and latest (``data_after_clk250_min_ps``,
``data_after_clk250_max_ps``). It adds the delay from a D0 sample to the start of its
converted bit in the crossing deck to the wait of the oldest word bit in the bits run, for
both branches of the demux on r0, and prints the longer as ``sample_to_data_ns`` with its
count of cycles. Every converted edge in the crossing deck must carry the sample that the
divider capture places in it, or the bench stops.

The crossing deck costs 144 to 315 CPU s, too much to add to the model and jitter benches.
These run a latency deck (``benches.demux.latency``) beside the sampler block bench. It is
the crossing deck cut to the path of D0, 2.8 ns long, with every realign flip-flop, the
decoder on r0 and all five 1:2 demuxes as loads, and a D0 pattern of 0, 0, 1, 1 so that both
branches change on every bit. It reads the wait in the CMOS chain from the phase of CLK250
after a shift of the first stages, so it needs no word to be complete. In a window with no
CLK250 rise it reads the phase on the falling edge.

All figures below are from the schematic, on 2026-12-21, on a machine shared with other
runs, which inflates the CPU times by up to two times against the README's table.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - DATA after CLK250 (ps)
     - sample to DATA (ns)
     - cycles
     - CPU s
   * - demux bench, crossing deck and bits run
     - ss
     - 450.7 to 523.9
     - 5.108
     - 2
     - 596 (the whole bench)
   * - demux bench, crossing deck and bits run
     - ff
     - 217.9 to 249.6
     - 4.740
     - 2
     - 470 (the whole bench)
   * - latency deck, hand run
     - ss
     - 
     - 5.102
     - 2
     - 108
   * - latency deck, hand run
     - ff
     - 
     - 4.758
     - 2
     - 112
   * - latency deck in the model bench
     - tt
     - 
     - 4.888
     - 2
     - 78
   * - latency deck in the jitter bench
     - ss
     - 
     - 5.102
     - 2
     - 77

The two methods agree within 6 ps at ss and 18 ps at ff, where the latency deck's window
holds no CLK250 rise and the falling edge stands in for it. At every corner run the latency
lies between one and two cycles, far enough from both ends that tens of picoseconds do not
change the count.

In the model and jitter benches the deck took 77 to 78 CPU s. By hand at ff it cost 112
CPU s against 144 for the crossing deck in the same hour. The runs do not isolate which part
of the deck costs most. The model and jitter benches do not run it at ff, but a bench that
did would go past the 90 CPU s aimed at. The CMOS clock path keeps its ten clock loads and
the whole 1:8 demux, and cutting those loads to capacitors is the next step to try.

At ss the crossing deck of the demux bench stopped with "Timestep too small" at 1.9 ns on
the bias block's HBT in both runs and passed on its retry with a 2 ps step, which put the
deck at 303 to 315 CPU s. The latency deck at ss ran through on its first attempt.

The measured count equals the estimate at every corner run, so the loop's figures do not
move. At tt the model bench's loop dithers over 0.052 UI and leaves a timing margin of
0.581 UI, as the README's table gives with the estimate
(``signoff sim signoff/sawrex.toml model --corner tt``, 2026-12-21).

Jitter tolerance with residual offsets at both signs
----------------------------------------------------

The jitter bench now runs its RTL on the model twice, side by side, at +200 and -200 ppm,
and prints the worst of the two at each frequency. After training, each data sampler holds
its threshold after trim from the offset bench's worst mismatch sample (sample 1 of
``signoff sim signoff/sawrex.toml offset --corner tt`` on the extracted bank front, on
2026-12-21: +1.689, -1.267, +0.117 and -1.571 mV for D0 to D3, so offsets of the opposite
sign), whatever trim the logic applies. The model's trims are ideal, so without this step
its calibration would cancel the offsets that it trained with.

``signoff sim signoff/sawrex.toml jtol --corner ss`` on 2026-12-21 (model estimates at 1e-12,
ss parameters, latency deck 5.102 ns, 2 cycles):

.. list-table::
   :header-rows: 1

   * - frequency
     - +200 ppm (UIpp)
     - -200 ppm (UIpp)
     - printed (UIpp)
     - limit (UIpp)
   * - 0.3 MHz
     - 1.126
     - 1.116
     - 1.116
     - 1.0
   * - 10 MHz
     - 0.525
     - 0.529
     - 0.525
     - 0.1
   * - 20 MHz
     - 0.550
     - 0.564
     - 0.550
     - 0.1
   * - 50 MHz
     - 0.555
     - 0.563
     - 0.555
     - 0.1
   * - 100 MHz
     - 0.542
     - 0.547
     - 0.542
     - 0.1

The bench took 705 CPU s on the shared machine, of which 77 were the latency deck, against
225 CPU s for one sign in the README's table. Both signs' Icarus runs now count, which
doubles the part of the bench that the loop takes.
