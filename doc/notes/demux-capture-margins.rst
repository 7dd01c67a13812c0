Capture margins of the demultiplexers
=====================================

A capture margin is how far the data or the clock can move before the capture fails. The
``demux`` bench finds it in two steps. A deck with the slice's own sources gives the nominal
distance of every capture, from each data edge to the clock edge that takes it, at the pins of
the latch or flip-flop. A second deck moves data edges toward the same kind of capture until it
fails, which gives the least distance that still passes, the requirement. The margin is the
nominal distance less the requirement. Because the requirement is taken above the highest
distance that failed, a failure that appears only for one data direction sets it.

CML captures
------------

The crossing deck (``demux-bench-data-window.rst``) times every stream at the five
``cml_demux2``, on both branches: q1, captured on the rising divider edge, and q0, captured on
the falling one. It also checks each captured bit against the stream in the middle of its slot.

The ladder deck feeds the same five demuxes from sources of the impedance of the stream's own
driver (417 ohm for the realign flip-flop, 208 ohm for the sampler slave and the call latch),
with the levels and the 20 to 80 % edges that the crossing deck measured. Each source sends
alternating bits, and from 1 ns on it moves two edges at a time, one for each branch, 3 ps
closer to their captures: setup ladders from 40 ps, hold ladders from 25 ps, 16 steps each.
The demux on r0 and the one on d3 search setup, those on r1, d2 and the call search hold. A
stream without its own ladder on one side takes the requirement of the same side of a source
of the same impedance, so the setup of d2 and of the call uses the ladder on d3.

CMOS first stages
-----------------

The crossing deck converts both streams of the demux on r0 and of the call demux and carries
the whole CMOS clock path: the clock converter, ``cmos_div8`` with all ten demux clock buffers
on its outputs and the local buffer of one full ``cmos_demux8``. It times each converted
stream at its first-stage data pin against the clock of that demux.

The requirement of the first stage comes from a deck of the CMOS blocks alone, built as the
bits run is. A source of the converter's output resistance (from an operating point of
``cml2cmos`` with and without a 20 uA probe current) sends alternating bits in slots of
three: one moves its start toward its capture, one moves its end toward it, and one keeps the
tests apart. One run tries eight setup distances from 0 to 135 ps and eight hold distances
from -100 to 35 ps, so each requirement is known to 15 ps and rounded up.

Results
-------

From ``signoff sim signoff/sawrex.toml demux`` at each corner, on the schematics. Each margin
is the worst over the streams and branches that the kind covers. Every row asks for 30 ps.

=====================================  =======  =======  =======  =======
figure                                 tt       ss       ff       ss_cold
=====================================  =======  =======  =======  =======
divider delay                          39.9 ps  57.3 ps  29.9 ps  45.1 ps
CML setup margin (r1)                  73.8 ps  78.6 ps  72.2 ps  76.7 ps
CML hold margin (call)                 65.6 ps  55.8 ps  71.0 ps  60.5 ps
CMOS first-stage setup margin          189 ps   277 ps   134 ps   260 ps
CMOS first-stage hold margin           268 ps   91.3 ps  309 ps   88.4 ps
CML captures checked in the crossing   44       48       44       49
bits through the CMOS 1:8 alone        128      128      128      128
errors                                 0        0        0        0
=====================================  =======  =======  =======  =======

The CML ladders found setup requirements of 4 to 9 ps and hold requirements of -10 to -1 ps.
The first-stage search found setup requirements of 59 ps at tt, 83 ps at ss, 30 ps at ff and
81 ps at ss_cold. At tt, ss and ss_cold a shorter distance passed where the data moved the
other way, so one direction of data sets these figures. These are schematic figures from
3.4 ns of CML and 43 ns of CMOS a corner, and they say nothing about a low error rate.
