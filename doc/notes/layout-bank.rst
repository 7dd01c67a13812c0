Drawn sampler bank front
========================

The sampler bank front (samp_bank_front) holds the eight master latches and their eight
clock buffers. ``layout/samp_bank_front.py`` draws it from the kit's PCells in three
sections: the master latch (samp_master), the clock buffer (clk_buf) and the bank. The
masters stand in a row at a 49 um pitch, and each buffer sits straight below its master,
so every clock wire from a buffer to its master has the same length, layers and
neighbours. Pair k of the input clocks feeds buffers k and k+4, and buffers 4 to 7 take
the pair with p and n exchanged.

You draw the block with ``make gds``, which writes ``build/gds/samp_bank_front.gds``.
``make layout`` then runs ``signoff run signoff/bank.toml``, extracts the bank with
``signoff extract signoff/bank.toml samp_bank_front``, runs the lane at ``CORNER`` and
writes ``doc/layout.png``.

Floor plan
----------

=========================  ===================  ==========================================
part                       size (um)            contents
=========================  ===================  ==========================================
samp_bank_front            402.0 x 196.7        79073 um2
samp_master                48.0 x 115.0         described in the note Drawn master latch
clk_buf                    39.2 x 65.0          19 npn13G2, 2 rsil, 18 rppd
input clock buses          402 long             eight Metal3 lines, pairs between vss
=========================  ===================  ==========================================

The clock buffer draws clk_buf exactly as its schematic stands. Its fifteen current
sources (XQT, XQF1 and XQF2, five Nx=1 devices each) fill three rows of five. The tail
sources take the middle (one in each of the first two rows, three in the third), and the
follower sources of each side lie towards its own edge, so the two halves mirror about
the centre line. Each row has its own vbh and vss
lines, with ptap1 substrate ties under the vss line. The input pair sits at the bottom,
the followers above it, and the load resistors XRL1 and XRL2 run up the two sides. The
inputs (inp, inn) leave at the bottom edge and the outputs (outn, outp) at the top edge,
5.0 um either side of the centre line. The master's clock inputs lie 6.7 um either side,
so each clock wire steps outwards by 1.7 um on Metal4 in the channel between the rows.

The rails (vcc, vdd, vss) and the bias lines (vbh, vgn) of both rows run on Metal3 across
the whole block and are strapped on Metal4 at both ends. The master draws the data inputs
as full-width Metal3 lines, which join into the inp and inn bus. The trim bits leave the
masters at the top edge. On the data masters (0, 2, 4, 6) they are the ports t00 to t34,
and on the edge masters (1, 3, 5, 7) they are tied to a vss line above the row. Every
trim stub runs up to that line, so that all eight masters see the same wiring.

Sign-off
--------

``signoff run signoff/bank.toml`` passes DRC (the kit's KLayout deck), LVS (579 devices
match after parallel devices are merged), extraction and the layout fault. The leaf cells
samp_master and clk_buf carry no layout of their own in that configuration, because they
are drawn inside the bank. The buffer alone passed DRC and LVS in a scratch configuration
before the bank was drawn.

The instants bench of that configuration drives the extracted bank alone, with its eight
slaves as loads and the data and bench clocks through 50 ohm, and bisects each sampling
instant in 8 steps over 24 ps. The last bracket was 0.09 ps wide, so the spacing errors
below sit at the resolution of the search. The runs were ``signoff sim signoff/bank.toml
instants --corner tt,ss,ff,ss_cold``.

=========  =================  ==============  ==========  =========  ======
corner     spacing error, ps  worst spacing   vce peak    lv peak    CPU s
=========  =================  ==============  ==========  =========  ======
tt         0.079              S4 to S5        1.371 V     1.200 V    901
ss         0.106              S7 to S0        1.275 V     1.141 V    902
ff         0.093              S7 to S0        1.506 V     1.260 V    875
ss_cold    0.093              S4 to S5        1.260 V     1.140 V    935
=========  =================  ==============  ==========  =========  ======

Row instant_spacing allows 3 ps, and rows vce_instants and lv_instants hold the peaks to
1.6 V and 1.32 V. All three are met. In these runs signoff counted them as failed, because
the bias block and the slaves were cells of the configuration with no layout. The bench now
includes those two from ``analog/`` as its own schematic loads, so the drawn front is the
only cell of ``signoff/bank.toml``. It also bisects in six steps now (a 0.375 ps bracket).

The extracted netlist (``build/extracted/samp_bank_front.spice``, capacitance only) gives
the wiring capacitance below, summed over every coupling capacitor of the net.

==================  =================  ===========================================
nets                capacitance (fF)   spread over the eight
==================  =================  ===========================================
c0p to c7p          9.31               below 0.001 fF
c0n to c7n          9.48               below 0.001 fF
ck0p to ck3n        75.0               0.02 fF
inp, inn            61.15, 59.42       1.73 fF between the two
==================  =================  ===========================================

Most of the 0.17 fF between c{k}p and c{k}n is coupling to vgn (0.49 fF on c{k}n against
0.28 fF on c{k}p), and the master's tail gate contact sits on its ckn side. The parts of inp
and inn that the bank draws are alike, so the 1.7 fF between them comes from the master's
own wiring. The layout fault ``tests/faults/bank_clock_open.patch`` leaves off the wire from
buffer 5 to master 5 on c5p, and LVS fails on it.

Resistor bodies in the extraction
---------------------------------

The extracted netlist holds 200 nets that only capacitors reach, and ``signoff extract``
ties each of them to ground through 1e15 ohm (the ``Rfloat`` lines). Every one of them is
the body of a poly resistor. Magic names a net after a corner of its first shape, and the
200 names match the lower left corners of the 200 PolyRes (128/0) shapes in
``build/gds/samp_bank_front.gds`` one for one. That corner is where the body meets its
lower contact head, so the nets look like slivers at the heads, but each holds the whole
body.

In Magic's technology for the kit, the bodies are layers of their own (nres for rsil, pres
for rppd, xres for rhigh) that connect to nothing. ``flat.ext`` lists each body as the
resistor's own node, next to its two heads and its substrate, and ext2spice writes the
resistor with the heads and vss only. The file sits in
``build/signoff/extract.extract.samp_bank_front/cells/samp_bank_front/``. The body node
keeps its capacitors and nothing else. The areas in ``flat.ext`` are those of the drawn
bodies (36.45 um2 for XRR, for example).

Each master and buffer column holds 25 such bodies. The places are the lower left corners
of the bodies, in um in the frame of the cell.

=================  ======  ==========  =====  ================  ==========  ==========
resistor           device  w x l (um)  count  place             Magic, fF   model, fF
=================  ======  ==========  =====  ================  ==========  ==========
master XRR         rsil    0.5 x 72.9  1      1.75, 2.0         10.71       7.03
master XRL1, XRL2  rsil    0.5 x 14.1  2      11.15 and 36.35,  2.02        1.45
                                              52.0
master XRG1        rhigh   0.5 x 7.9   1      23.75, 53.3       1.10        0.86
master XRG2        rhigh   0.5 x 22.8  1      0.9, 79.2, on     3.28        2.27
                                              its side
buffer XRL1, XRL2  rsil    0.5 x 35.8  2      0.6 and 38.1,     5.11        3.51
                                              8.5
buffer XRT         rppd    1.0 x 1.28  1      19.1, 17.2        0.30        0.35
buffer XRF1, XRF2  rppd    1.0 x 1.28  2      8.3 and 29.9,     0.30        0.35
                                              12.48
buffer XRET,       rppd    0.5 x 1.7   15     under the         0.29        0.27
XREF1, XREF2                                  source rows
=================  ======  ==========  =====  ================  ==========  ==========

The 10.7 fF net of each column is the body of XRR, the straight 72.9 um rsil up the left
edge of the master, which the vgn, data, vcc and vbh lines cross. Of its 10.7 fF, 10.5 fF
is to vss. In column 0 it reaches 10.82 fF, with 0.11 fF to vdd.

The column "Magic, fF" sums the extracted capacitors of the body node. The column
"model, fF" is the capacitance that the kit's resistor model itself puts from the shorted
heads to its third terminal, taken from an ngspice ac run at res_typ with the parameters
of the extracted netlist (postsim left at 0). Every resistor of the block has vss on its
third terminal, so the model already carries a body capacitance to vss of the same order.
The body nodes hold 277.5 fF in all, 259.7 fF of it to vss, and reach other nets through
couplings of 0.12 fF or less, in series with the capacitance to vss.

Nothing was tied, because no well, ring, shield or loose metal floats in the drawn block.
The only nets that no device reaches are these 200 bodies, and the layout was left as it
was. They are not the diffusion rings of the npn13G2 cells.

The runs were ``make gds extracted`` and ``signoff run signoff/bank.toml --only
drc,lvs,pex`` on the layout as it stands, with nothing tied.

=====================  ====================================================
check                  result
=====================  ====================================================
drc                    no violation
lvs                    560 devices and 67 ports match
pex                    3990 fF and 200 resistors of wiring
Rfloat lines           200 in ``samp_bank_front.merged.spice``
=====================  ====================================================

Failures met
------------

Trim label beside its stub
^^^^^^^^^^^^^^^^^^^^^^^^^^

While the master was still a stand-in with its trim pins at the bottom edge, the first
bank run failed DRC with 20 errors of M2.b (Metal2 space or notch, 0.21 um) at the trim
stubs of the data masters. The label box of each trim port sat 0.1 um below the end of the
stub that it was meant to mark. The labels are now drawn on the stubs themselves.

Reference resistor length
^^^^^^^^^^^^^^^^^^^^^^^^^

One bank run failed LVS with every master's XRR drawn as rsil L=70.23 um against the
schematic's 72.9 um. The master drawn at that moment made XRR from three series rsil
segments of 23.41 um. LVS compares the merged length within 1%, not the resistance, so the
shorter segments that matched the model's 999 ohm did not match the schematic. The master
now draws XRR as one 72.9 um rsil, and LVS passes.

Unequal input clock lines
^^^^^^^^^^^^^^^^^^^^^^^^^

The first extraction gave 52.35 fF on ck0p and 52.29 fF on ck3n but 73.6 fF on each of
the six other input clock lines. The eight lines were packed at a 0.9 um pitch, so the two
outer lines had one neighbour and the inner lines two, and each inner line coupled to the
adjacent pair, which runs 31.25 ps apart. That imbalance would load the p and n sides of
pairs 0 and 3 differently. Each pair now runs between two vss lines, so every line has its
complement on one side and ground on the other. The eight lines then extracted at
75.01 to 75.03 fF.

Buffer width
^^^^^^^^^^^^

The first clock buffer put the ten follower sources in one row and the load resistors
across the top, which made it 75.2 um wide. The bank pitch then followed the buffer
(76.2 um), and the block was 620 um wide, so the data bus and each input clock line were
about 600 um long against the 48 um wide master. The buffer was redrawn in three rows of
five sources with the loads up its sides, 39.2 um wide. The pitch now follows the master,
and the block is 402 um wide.

Inverter output line beside t4
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Rule M2.e asks 0.24 um of space beside a Metal2 line wider than 0.39 um, over a parallel
run of more than 1.0 um. In every master, the output line of bit 4's inverter runs beside
the 0.4 um t4 input line for 11.5 um, 0.61 um away at centres. Drawn 0.4 um wide, it left
0.21 um (8 places, x = 38.515 + 49 k um, y = 189.85 um in the block), which the kit's
KLayout deck does not flag, neither in ``signoff run signoff/bank.toml`` nor in its own
``run_drc.py`` with the full rule set. The inverter output lines are drawn 0.3 um wide,
which leaves 0.26 um. A scratch KLayout script of the rule, flat on
``build/gds/samp_bank_front.gds`` and not kept in the project, finds no place on Metal1 to
Metal4 of the block as drawn now, and the kit's deck reports no violation.
