Front-end device stress in large-signal traffic
===============================================

ctle1 is an emitter-degenerated npn13G2 pair whose bases sit at the pads, so its
emitters follow the pads' common mode vcm less one VBE, and its collectors feed
ctle2's bases. In the first cut vcm sat 0.75 V below VCC and the ctle1 loads
dropped 0.44 V, which put the pair's operating point at 1.2 to 1.3 V collector to
emitter.

A hand run of the first cut with the bench transmitter (800 mVppd into 100 ohm,
20 ps edges, 100 nF coupling) straight at the pads, boost 7, gave 1.73 V on both
transistors of ctle1's input pair at tt, and the same run through the channel gave
1.62 to 1.64 V (schematic). The peak fell on the transistor that turns off: its
collector rises towards VCC while its emitter follows its base down, so its
collector-emitter voltage approaches VCC - vcm + VBE plus half the differential
swing. The same argument bounds ctle2's transistor that turns off by about twice
ctle1's load drop plus VBE, because ctle2's bases sit at ctle1's collectors.

The front end was re-biased as follows.

* vcm now sits 0.37 V below VCC (``bias``, 375 ohm at 1 mA), which keeps the pads
  below VCC at every corner, and the sink under it has 1 kohm above it because it
  reached 1.48 V at ff with 800 ohm.
* ctle1 runs 1.5 mA a side into 94 ohm, a 0.14 V drop, which lifts ctle2's emitters.
* Loads and degeneration of both stages are rppd, so I x R moves by about 11% over
  the corners, where rsil moved it by 42% at ss.
* Each tail has 80 ohm (ctle1) or 130 ohm (ctle2) between the emitter and the tail
  collector. Without them the raised emitters put ctle2's tails at 1.41 V at the ff
  operating point, before any swing.
* The stress probes of the ``ctle`` bench then showed 1.29 V across an on boost
  switch of ctle2 (gate at VDD, bottom plate pulled 34 mV below vss by the
  emitters' common mode) at ff in the straight run at boost 7. The bottom plates
  now sit at 0.13 V from an rhigh divider off VDD, and the switches stay under
  1.22 V in the same run.

The ``ctle`` bench now runs PRBS7 straight at the pads at boost 0 and 7 and through
the channel at boost 7, with the generated probes over every device of both front
ends and their sixteen sampler masters (schematic, ``signoff sim`` at each corner):

======== ============== =============
corner   vce_peak_v, V  lv_peak_v, V
======== ============== =============
tt       1.372          1.201
ss       1.383          1.141
ff       1.414          1.261
ss_cold  1.439          1.141
======== ============== =============

The lv peaks above VDD belong to the sampler masters. The ``rl`` bench reads the
operating points with MUTE low and high: 1.38 V and 1.26 V at most, at ff.
