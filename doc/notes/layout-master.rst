Drawn master latch
==================

The master latch of the sampler bank (samp_master) is drawn by the master section of
``layout/samp_bank_front.py`` from
the kit's PCells, exactly as the schematic stands. The cell is 48.0 um wide and 115.0 um
tall (5520 um2), with its origin at the lower left corner. Its left and right halves
mirror about the vertical centre line.

The npn13G2 devices sit in four rows above the tail source XMT. The clock pair XQ5 and XQ6
comes first, then the regeneration quad, the input quad and the dummies, each quad in the
order A B B A. The input quad is flipped, so that its collectors face the regeneration
collectors and its bases face the dummy bases, and both pairs are joined by straight
Metal1. The outputs collect on Metal3 tracks between the rows and on two Metal2 trunks
(qn on the left, qp on the right) that end at the loads XRL1 and XRL2. The cascodes and
the upper divider leg sit between the loads. The reference (XQR, XMR2 to XMR4, XRG2)
follows above vcc, with XRR running up the left edge, and the trim bank fills the top: the fixed cells under their switches,
then each binary cell under its two switches with the bit inverters above them.

The block script calls ``draw_master(layout, lib)``, which draws the cell once and returns
it with its pins. The cell was signed off alone (DRC and LVS against
``analog/samp_master.sp``) before the block was drawn, from a module of its own that has
since been folded into the block script.

Pins
----

Every pin carries a port label (datatype 25) on the metal below. Coordinates are in um,
in the cell's own frame.

=======  ======  =========================  ===================================
net      layer   box (x1, y1, x2, y2)       reaches
=======  ======  =========================  ===================================
ckn      Metal2  17.05, 0, 17.55, 0.6       bottom edge
ckp      Metal2  30.45, 0, 30.95, 0.6       bottom edge
vss      Metal3  0, 0.3, 48, 1.3            both sides
vgn      Metal3  0, 3.9, 48, 4.5            both sides
dp       Metal3  0, 37.45, 48, 38.05        both sides
dn       Metal3  0, 39.35, 48, 39.95        both sides
vcc      Metal3  0, 66.6, 48, 67.6          both sides
vbh      Metal3  0, 67.9, 48, 68.5          both sides
vdd      Metal3  0, 77.4, 48, 78.0          both sides
t0       Metal2  1.26, 114.4, 1.66, 115     top edge
t1       Metal2  3.44, 114.4, 3.84, 115     top edge
t2       Metal2  5.76, 114.4, 6.16, 115     top edge
t3       Metal2  9.10, 114.4, 9.50, 115     top edge
t4       Metal2  33.12, 114.4, 33.52, 115   top edge
qn       Metal4  11.15, 114.4, 11.65, 115   top edge
qp       Metal4  36.35, 114.4, 36.85, 115   top edge
=======  ======  =========================  ===================================

The tail, the clock collectors, the collectors of both quads, the output trunks and the
load legs are 1 um wide with 2 x 2 vias, for the 1.2 mA of the tail. vss runs up both
edges in Metal2, with ptap1 ties on it beside every npn row, on every vss bar of the trim
bank and along the bottom rail.

PCell traps
-----------

The nmos and pmos PCells leave the gate fingers of a multi-finger device apart. Every
device therefore gets a GatPoly bar below its diffusion with one contact at its end.

The rsil PCell has no bends, and its NumberOfSegments parameter repeats the full l in
every segment (three segments at l = 72.9 um drew 218.7 um). Three 24.3 um segments in
series passed LVS, but their four extra heads gave 1035 ohm in the kit's model, against
999 ohm for one 72.9 um rsil (ngspice operating points of both). Segments shortened to
restore 999 ohm fail LVS, which compares the merged length. XRR is therefore one straight
72.9 um rsil up the left edge of the cell.

A bent rhigh (b = 2, l = 22.8 um) drew three segments of about 23 um each, so every segment
carries about the whole l. XRG2 is drawn straight and turned on its side instead.

Failures met and fixed
----------------------

All runs are ``signoff run`` on a scratch configuration of kind analog with this one cell.

==========================================  ============================================  ==========================================
what the run showed                         cause                                         fix
==========================================  ============================================  ==========================================
M1.b and M2.b at the clock pair bases       A 0.4 um via pad on the 0.24 um base bar      The via lands on the bar alone, with a
                                            came 0.155 um from the emitter's Metal1,      Metal2 landing as wide as its wire.
                                            and its Metal2 pad left 0.05 um steps in
                                            the 0.5 um wire.
M2.b at the clock pair bases                The base landing and its wire ended 0.205     Both stop 0.255 um below the emitter's
                                            and 0.175 um below the emitter's Metal2       Metal2.
                                            (0.21 um needed).
M2.b below the tail wire                    The tail wire began above the drain vias'     The wire begins at the drain bar.
                                            pads and left a notch.
M1.b at the trim tiers' vss bars            A ptap1 sat 0.03 um above its bar.            Ties are centred on the bars.
V1.b at the edge straps                     A row tie's via came 0.4 um from a strap      The strap ties moved to other heights.
                                            tie's via.
M3.b on the qn trunk                        The Metal3 landing of the output's Metal4     The output via moved up to 50.9 um.
                                            via came 0.115 um from the trunk's via.
LVS: vdd lacks 5 pmos bodies and sources    The Metal4 line from the vdd rail to the      The Metal4 line is drawn.
and 2 gates                                 inverter well and the fixed switches' gates
                                            was missing, only its vias were drawn.
LVS: XRR is L=72.9 in the schematic and     Three 23.41 um segments, sized for the        XRR is one straight rsil.
L=70.23 in the layout                       resistance of one 72.9 um rsil.
EXTB.c at the edge ties                     The straight XRR's EXTBlock came 0.24 um      XRR moved to 0.44 um from the ties, and
                                            from the ties' pSD (0.31 um needed).          the bottom tie near its end moved away.
==========================================  ============================================  ==========================================

Extracted capacitance
---------------------

The first clean version had 1 um output tracks 0.5 um apart, a 1 um Metal4 output stub and
0.8 um data tracks 0.5 um apart. The output tracks that carry only base or dummy current
were then narrowed to 0.5 um, the collector tracks moved 1.1 um apart, the stubs narrowed
to 0.5 um and the data tracks narrowed to 0.6 um, 1.3 um apart. The wiring capacitance from
``signoff extract`` (Magic, capacitance only, the cell alone) changed as follows.

=======  ===========  ==========  ======================
net      first, fF    now, fF     of which to its twin
=======  ===========  ==========  ======================
qp       24.8         21.4        2.6 to qn
qn       25.0         21.7        2.6 to qp
ckp      1.6          1.6         none
ckn      1.8          1.8         none
dp       9.9          7.4         1.8 to dn
dn       9.7          7.2         1.8 to dp
=======  ===========  ==========  ======================

The whole cell holds 284 fF of wiring. Most of the output capacitance is the 64 um of each
output stub over the trim bank and the Metal2 trunk from the regeneration quad to the
load. The block draws dp and dn on through all eight masters, so the data lines of the
bank add up from these figures.
