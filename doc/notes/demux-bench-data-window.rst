Data window in the demultiplexer bench
======================================

One cut of the ``demux`` bench fed a single ``realign`` latch on pair 3 whose
input edges alternated between its opaque phase and late in its transparent
phase, so that every other bit spanned just the data window of the slice. At
tt this worked, but a hand run of the bench at ss showed that the latch no
longer passed the late edges, which came 31 ps before it closed: half of the
data edges at the demultiplexer input were missing, and the short bits with
them.

The bench now uses two ``realign`` latches whose inputs change only while they
are opaque. Stream A opens on pair 3, as the realigned D0 and D1 do, and sets
the hold margin. Stream B opens on pair 2 inverted, as D3 does, and sets the
setup margin. Both edges then follow the corner as the slice's own edges do.
At tt the bench (schematic) reports 75.0 ps of setup and 79.6 ps of hold for
the CML captures.
