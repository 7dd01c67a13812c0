Icarus run time of the logic
============================

The logic bench closes its loops around the model one CLK250 cycle at a time, so its CPU
time is set by Icarus and by the Python that runs inside the simulator. Two causes made it
about ten times slower than it needed to be.

The PRBS generator and checker first built their 128-bit words from one continuous
assignment a bit, in ``for genvar`` loops, and counted the ones of the mismatch word in a
function called on that word. A bare Icarus run of ``sawrex_logic`` (a Verilog wrapper,
1000 CLK250 cycles from reset with DATA held at zero) took about 3 ms a cycle. Functions
that looped over the bits of whole words brought a run with random DATA to 1.2 ms a cycle.
The word-wide steps are now functions of whole vectors (the generator in blocks of 6 or 28
bits, the prediction and the run check as shifted copies of the word, the counts by adding
fields of widening size), and the run with random DATA takes 0.27 ms a cycle. The runs did
not isolate how Icarus schedules the per-bit form, only that it was the slow one. The unit
cases, which check the generator and checker against PRBS7 and PRBS31 with an exact error
count, passed before and after, and the RTL still lints clean in Icarus and Yosys.

cocotb installs pytest's assertion rewriting for every Python file imported in the
simulator unless told otherwise. Inside the simulator scipy's modules were loaded through
that hook with bytecode writing turned off, and importing the receiver model took about 10
s against 1.7 s in a plain Python process. The loop driver sets
``COCOTB_REWRITE_ASSERTION_FILES`` to the unit cases' file only, and limits OpenBLAS to
one thread. A loop scenario now costs about 1.5 CPU seconds to start and 1.2 ms a cycle,
most of it in the receiver model.
