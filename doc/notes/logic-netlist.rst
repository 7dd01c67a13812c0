Logic bench on the synthesised netlist
======================================

``make netlist`` (``python3 -m flow.netlist``) runs the logic bench (``tb/bench.py``, the
cases of bench ``logic``) on the gate-level netlist in place of the RTL. It synthesises
the logic with the flow's own settings (``flow/config.mk``) in the stock flow, up to
``1_2_yosys.v``, and compiles that netlist in Icarus 13 with the kit's cell models from
``libs.ref/sg13g2_stdcell/verilog``. Its run folder is ``build/netlist/`` unless
``SIGNOFF_DIR`` names another.

Two things differ from the flow. Synthesis keeps the module hierarchy
(``SYNTH_HIERARCHICAL=1``), because the unit cases and the loop driver read
``pattern_checker``, ``filter`` and ``calibration`` signals by their instance names, and
a flat netlist has no such instances. On the flat netlist of the flow, the unit cases
``calibration_after_a_disturbed_check``, ``idle_line_reports_no_signal``,
``stuck_at_zero_reports_no_signal``, ``stuck_at_one_reports_no_signal`` and
``ready_lost_when_the_line_sticks`` failed on the missing instances, and the first loop
case stopped the bench for the same reason. The second difference is in the cell models.
Icarus 13 refuses their specify blocks ("ifnone with an edge-sensitive path is not
supported"), so the run compiles a copy without them in which each flip-flop's
``delayed_`` inputs are its pins. Every delay and timing check in the kit's models is zero,
so the run checks function, not timing.

The bench is not a CI row, because it costs about 11 CPU minutes against the 5 that a
bench may take, and CI already stands near its 60 minutes.

Result
------

One run on the RTL of this change (the word paths registered, see
``logic-word-timing.rst``), with one simulator at a time:

=======================  ============  ==============
figure                   netlist       RTL (``logic``)
=======================  ============  ==============
cases                    40            40
failures                 0             0
reset_unknowns           0             0
frequency_minus_codes    1.639         1.639
frequency_plus_codes     -1.638        -1.638
phase_error_ui           0.04113       0.04113
tracking_phase_error_ui  0.04452       0.04617
trim_residual_mv         1.5           1.5
CPU time                 648 s         151 s
=======================  ============  ==============

The netlist's CPU time holds 78 s of synthesis, and the run took 10 minutes 51 seconds of
wall time. Every case ran and passed, so no case is left out. The mean phase error of the
case ``tracking_plus_200ppm`` differs between the netlist and the RTL (0.04452 against
0.04617 UI, and the case passed on both). The RTL gave 0.04617 before and after the
word-path change, and the netlist of an intermediate version of the change gave 0.04452
too. Every other figure is equal. The runs did not isolate the cause.
