CTLE peaking with the sampler load
==================================

ctle1 and ctle2 were first tuned in hand runs against a stand-in load of eight
npn13G2 pairs with Nx=2. The first ``ctle`` bench run at tt with the eight real
``samp_master`` instances, whose input pairs are Nx=1, gave a peaking of 4.7 dB
at BOOST code 0 up to 13.7 dB at code 7 and a DC gain of -1.7 dB. The lighter
load raised the gain at 8 GHz. The fixed emitter capacitor of ctle1 was reduced
from 200 fF to 160 fF and the degeneration of ctle2 from 230 ohm to 210 ohm.
The same bench then gave 3.6 dB to 12.2 dB of peaking and -1.0 dB of DC gain
at tt, and 5.0 dB to 13.9 dB with -0.5 dB at ss (schematic).

The steps between codes are not even. At tt they fall from 1.9 dB between codes
0 and 1 to 0.6 dB between codes 6 and 7. The binary capacitors make the emitter
capacitance grow linearly with the code, while the peaking at 8 GHz grows
roughly with its logarithm. In hand runs, halving the switch widths left the
ratio as it was, and a smaller unit capacitor evened the steps only by shrinking the
range (60 fF gave 1.1 dB to 0.65 dB steps over 6.3 dB). Even steps would need a
code-dependent degeneration resistor or a decoder, which this first cut does
not have.
