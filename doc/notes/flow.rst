OpenROAD flow of the logic
==========================

The logic (``rtl/``, top ``sawrex_logic``) is taken through the kit's stock
OpenROAD-flow-scripts flow for ihp-sg13g2 ($FLOW_HOME, ``/opt/orfs/flow``) from the
SystemVerilog to a detailed-routed layout. The flow stops after detailed routing with
fillers placed, and the bench then times the routed layout at the slow and the fast
Liberty corner, one corner to each OpenROAD session.

You run it with ``make flow``, which is ``signoff sim flow/flow.toml flow``. The bench
(``python3 -m flow.bench``) writes everything under its own run folder
(``build/signoff/flow.sim.flow/spec/flow/tt/``): the flow's ``WORK_HOME`` is ``orfs/``
there, and the source tree is only read. It prints the figures of rows
``flow_setup_slack``, ``flow_hold_slack`` and ``flow_violations`` and its wall and CPU time,
and exits non-zero when a step fails or a report is missing or unreadable.

Files
-----

================  ======================================================================
file              contents
================  ======================================================================
config.mk         the flow's settings (``DESIGN_CONFIG``)
constraint.sdc    clocks, port budgets, derates
make_tracks.tcl   routing tracks on the cells' grid
fastroute.tcl     global routing layers and their 0.3 adjustment
post_cts.tcl      timing repair after the clock tree, with the SDC sourced again
timing.tcl        extraction and timing at one corner
bench.py          the command bench
reports.py        the readers of the timing reports and the routing violations
netlist.py        the logic bench on the synthesised netlist (``make netlist``)
================  ======================================================================

Settings
--------

Synthesis reads the RTL with ``read_slang`` and defines ``SAWREX_FLOW``, under which
``widen`` drives the divided clock through a kit buffer (``widener.clock_driver``) and the
CLK125 pin through a second one. The clock tree builder stops on a generated clock at a
register's own output, and skips a clock net that already holds the port's buffer, so
both are needed. ABC's buffers are removed before placement (``REMOVE_ABC_BUFFERS``),
because in one run ``registers.select31`` reached the checker through a chain of 21 of
them and 17 of the resizer's, which timing repair did not undo.

The flow repairs timing at both corners (``CORNERS = slow fast``, the kit's
``sg13g2_stdcell_slow_1p08V_125C`` and ``sg13g2_stdcell_fast_1p32V_m40C``) with 50 ps of
setup and hold margin. The clock tree is built in clusters of at most 8 sinks with a
buffer every 100 um, because Liberty's fanout limit of 8 binds the tree too. Its own timing
repair is skipped and ``post_cts.tcl`` repairs instead, once the SDC has been sourced
again with the tree built. Metal1 to Metal5 get tracks at 0.48 um across and 0.42 um up.
Global routing takes 80% off Metal2 and 30% off Metal3 to Metal5, which leaves Metal2 to
the Via1 landings on the cells' pins and moves vertical runs up to Metal4. Its own
repair after routing is skipped (``SKIP_INCREMENTAL_REPAIR``) to save run time. Fillers
(``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decaps) are placed by the stock flow after
detailed routing and its antenna repair. With fillers placed before routing, the
antenna repair's two diodes could not be legalized (``DPL-0036``) and the step failed.
Fillers hold only the Metal1 rails, which they share with their neighbours.
OpenSTA aborted in ``RequiredCmp::requiredsSave`` when it timed the design in a session
that had removed buffers with both corners loaded: in the floorplan's metrics report after
the removal, and in one run inside the timing-driven global placement. The flow therefore
skips the metrics reports (``SKIP_REPORT_METRICS``) and places routability-driven only.

The flow's ``make lvs`` fails as installed, so the bench does not run it, and it stops
before the flow's final stage (metal density fill, GDS and the final report).

Constraints
-----------

============================  ================================================================
item                          constraint
============================  ================================================================
CLK250                        4 ns at its pin
CLK125                        generated from CLK250, divided by 2, at ``widener.clock_driver/X``
uncertainty                   0.10 ns setup, 0.05 ns hold
derate                        5% early and late, cells and nets
DATA, VOTE                    against CLK250 at its pin, 0.5239 ns max and 0.2179 ns min
words into CLK125             hold checked against the next CLK250 edge (multicycle)
REG_ADDR, REG_WDATA,          against CLK125 at the registers' mean arrival, 3.0 ns max and
REG_WRITE                     0.3 ns min
REG_RDATA, REG_ERROR          against CLK125 at the mean arrival, 3.0 ns max and 0 ns min
ROT, TRIM0 to TRIM3, BOOST,   against CLK125 at the mean arrival, 4.0 ns max and 0 ns min
MUTE, STATE, STATUS
RESET                         1.0 ns max against CLK250, removal not timed
inputs, outputs               driven by ``sg13g2_buf_4``, 10 fF load
============================  ================================================================

DATA and VOTE leave the slice with CLK250, so their delays count from CLK250 at its pin
and the logic's own clock tree stands against them on the hold side. The figures come
from the demux bench on the schematic (``signoff sim signoff/sawrex.toml demux``, run of
2026-12-21), which gives DATA after CLK250 as 450.7 to 523.9 ps at ss and 217.9 to
249.6 ps at ff. The maximum takes the latest figure at ss and the minimum the earliest
at ff. The runs below up to the clock tree used placeholders of 0.60 and 0.10 ns.

``widen`` loads ``data_word`` and ``vote_word`` only on the CLK250 edges where CLK125
falls, and the 125 MHz domain takes them on the next rising CLK125 edge, 4 ns later. The
following word leaves 4 ns after that rising edge, so the hold check of these paths is
moved one CLK250 cycle on (``set_multicycle_path -hold 1 -start``). Without it the
flow's hold repair put 533 buffers on them and still left -3.26 ns.

Timing
------

``timing.tcl`` loads the routed layout (``5_route.odb``) with one Liberty corner,
extracts it with the kit's OpenRCX rules and sources the SDC with the tree built. The
rules hold one nominal corner, so the wires are scaled by 1.11 before extraction at the
slow corner and by 0.89 at the fast one. The bench reads the worst setup (max) and hold
(min) slack of each corner's report and prints the worst of each over both corners.
Recovery and removal count with setup and hold. The violation count is the number of
entries in detailed routing's DRC report, which must equal the router's last count in its
log.

Runs
----

The flow was run by ``signoff sim signoff/sawrex.toml flow`` on the committed RTL with
4 threads, beside other simulations on 8 cores. Its stages took the following wall and
CPU time up to global routing:

=====================  =========  ========
stage                  wall       CPU
=====================  =========  ========
synthesis              1 min 25   85 s
floorplan, placement   1 min 00   115 s
clock tree, repair     3 min 21   570 s
global routing, repair 5 min 52   1143 s
=====================  =========  ========

After the clock tree, the repair reached +0.052 ns of setup slack and +0.050 ns of hold
slack at both corners (137 hold buffers, mostly on the DATA inputs). After global
routing, its repair ended at -0.164 ns of setup slack on ``pattern_checker.word_errors``
and +0.054 ns of hold slack, both on the flow's own estimates and not yet the bench's
extracted timing. Detailed routing left 5234 violations after its first pass, 2882
after the second and 2685 after the third, most of them shorts (1551) and spacing (1043)
on Metal2, with Metal4 and Metal5 nearly unused (48 and 23 mm of 504 mm of wire). Each
pass took about 7 to 8 minutes of wall time and 26 to 32 CPU minutes. The run was stopped
in the fourth pass, 39 minutes after it started, so it gave no routed layout and the bench
printed no figure.

Routing attempts
----------------

The first run above kept 30% off every routing layer in global routing, which put
217 mm of wire on Metal2 and left the router with shorts and spacing misses there that
three passes did not clear. Global routing itself reported no overflow (Metal2 at 31%),
so the misses came from the detailed router's room around the pins, where every Via1
lands on Metal2.

The second run took the first run's clock tree result (``4_cts.odb``, with the
placeholder input delays) and ran only global and detailed routing again, by the stock
flow's ``do-route`` target, with 80% off Metal2 in global routing (given through
``PRE_GLOBAL_ROUTE_TCL``, because the floorplan stores the adjustment) and the
incremental repair skipped. Global routing's Metal2 demand fell from 28914 to 10107
and Metal4's rose from 5963 to 23430, again without overflow. The global routing stage
took 2 min 32 wall and 505 CPU s, 1 min 50 of it in pin access.

===========  ==========  ======================  =========
pass         violations  most of them            wall
===========  ==========  ======================  =========
1            2316        Metal2 spacing (681)    3 min 18
2            360                                 2 min 59
3            236         Metal2 spacing (187)    2 min 36
4            1           Metal3 short            0 min 56
5            1                                   under 1 s
6            0                                   0 min 25
===========  ==========  ======================  =========

Detailed routing took 12 min 40 wall and 2600 CPU s, pin access included, and left
103 mm of wire on Metal2 and 153 mm on Metal4. The stock flow's antenna repair after
routing then found 2 antenna violations and failed to place its diodes
(``DPL-0036``), because the fillers were already in place, so the run wrote no routed
layout and gave no timing. The second run changed two things at once (the Metal2
adjustment and the skipped repair), so it does not separate them. Shorts and spacing
misses on Metal2 after the first pass fell from 3640 to 850, which points to the
adjustment.

The third run was the whole bench (``signoff sim flow/flow.toml flow``, 4 threads,
beside a full sign-off run) with the committed settings and the demux bench's input
delays. The repair after the clock tree ended at +0.052 ns of setup and +0.072 ns of
hold slack on the flow's estimates, with 80 hold buffers, and the clock tree stage took
3 min 54. Global routing took 2 min 31 (492 CPU s) with Metal2 at 51% and no overflow.
Detailed routing left 2271, 372, 260, 1, 1 and 0 violations after passes 1 to 6 and took
789 s. The antenna repair after routing then found 1 violation, placed 1 diode and
routed again.
The routed layout came 1656 s after the start, with an empty DRC report. The bench's
timing then gave -0.3688 ns of setup slack at slow (TNS -2.570 ns, from
``reset250_sync[1]`` to ``widener.data_word[67]``) and +0.0714 ns of hold slack at fast
(+2.4997 ns setup at fast, +0.2354 ns hold at slow), 12386 cells and 179386 um2. The
bench still exited with status 1 and printed no figure, because its slow report held a
max fanout violator line (``pattern_checker.checked[71]``, fanout 10 against 8) between
the cell count and the design area, which the reader rejected. The setup miss on the
reset synchronizer, the fanout violator and the wall time beyond 15 minutes are open.
