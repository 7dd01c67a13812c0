Front-end linearity
===================

ctle2 drives the sampler inputs from 64 ohm loads with 2.3 mA tails, so its
differential output cannot exceed 2 x 2.3 mA x 64 ohm, about 294 mV at tt. The
first lane's eye at the sampler inputs was flat-topped at about 280 mV at tt, ff and
ss_cold, and the linear model read its eye 13 to 18% high.

A hand run of the first cut with PRBS7 from the bench transmitter through the
channel (24 lead bits, then one period) gave a pad peak of 361 mV and a peak of
320 mV at the sampler inputs at tt, boost 7 (schematic). The peak lies beyond
ctle2's full scale, so ctle2 limited. The front end's DC gain was -1.0 dB.

The gain was lowered in three steps. Each was judged by the ``ctle`` bench, which
compares the lane's largest output peak at boost 7 with the output amplitude at which
the gain for a growing 1 GHz sine at the pads falls 1 dB below its small-signal value
(``comp_out_margin_db``).

1. ctle1 degeneration 130 to 240 ohm and load 175 to 115 ohm, both rppd: DC gain
   -8.6 dB. A tt run through the channel gave 320 mV at the sampler inputs at boost 7
   again, from a 367 mV pad peak, so ctle2 still limited.
2. ctle1 at 2.0 mA a side, 300 ohm degeneration, 100 ohm load: DC gain -11.4 dB.
   At tt the output peak was 280 mV against a compression output of 267 mV, a margin
   of -0.4 dB.
3. ctle1 at 1.5 mA a side with Nx=1, 400 ohm degeneration, 94 ohm load and 96 fF
   across the degeneration: DC gain -14.8 dB, 8 GHz gain -6.4 to +4.9 dB over the
   boost codes at tt. The stage scales every frequency by the same 3.5 dB, so the
   model's choice of boost did not move.

With step 3 (``signoff sim``, schematic, boost 7):

======== ========== =========== ============= ============== =========== ============
corner   comp in,   comp out,   lane pad      lane output    margin in,  margin out,
         mV         mV          peak, mV      peak, mV       dB          dB
======== ========== =========== ============= ============== =========== ============
tt       800        241         362           206            6.9         1.37
ss       851        268         424           237            6.0         1.07
ff       744        208         320           170            7.3         1.74
ss_cold  848        288         369           242            7.2         1.50
======== ========== =========== ============= ============== =========== ============

Boost 7 has the highest gain at every frequency, so it gives the largest output
peaks. The first model picks boost 1 to 4 (``front-boost-range``),
where the 8 GHz gain is 1.4 to 5.3 dB lower. The noise-free model eye at ss is
121 to 130 mVppd and 0.81 to 0.86 UI at boost 1 and 2, against the 100 mVppd and
0.5 UI the plan aims at. Step 3 also takes 2 mA from ctle1 (3.0 mA for the stage
against 5.0 mA).
