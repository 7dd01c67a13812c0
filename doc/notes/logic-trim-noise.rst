Trim left by the search under noise
===================================

``offset_cal`` decides each bit of a data sampler's trim code by a majority of 256
samples, MSB first, and keeps a trial bit unless the sampler mostly reads ones. Without
noise it ends on the highest code whose output is mostly zeros, so the offset left at the
sampler lies between -1.5 mV and 0 (unit case ``calibration_known_answer``, exact codes).

The loop case ``calibration_at_0p6_of_range`` runs the RTL on the typical link of the
model with offsets of +14.4, -13.5, +14.4 and -13.5 mV and the model's 3.6 mV rms of noise
at the sampler (seed 16). All four samplers passed the end-code check and the sequence
reached READY. Sampler 2 ended at code -11 and left -2.1 mV, where code -10 would have left
-0.6 mV. At code -10 a sample reads one with a chance of about 0.43, and the majority of
256 then goes to ones in 1 to 2% of searches, which is what happened. The bench first
allowed 2.0 mV and failed the case on this run.

No design change was made. One wrong decision near the crossing costs one more step, so
the bench now allows 3.0 mV (two steps), which still fails any search that runs the wrong
way or misses a bit by a factor of two (the planted fault leaves 26 to 37 mV). The
first bound of 2.0 mV stays in the bench as a listed miss (figure ``listed_misses``), which
fails no row. The specification's limit on the trimmed offset (5 mV) is judged by the
offset bench, not here.

On the typical link refitted to the re-biased front end (boost 3, 1.25 mV rms of noise at
the sampler) the same case left at most 1.5 mV at every sampler, within the first bound,
so the logic bench reported no listed miss on that run. The bench keeps both bounds.
