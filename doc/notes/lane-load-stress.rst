CMOS loads of the lane over the lv limit at ff
==============================================

The lane deck loads each of the ten converter outputs of ``rx_cml`` with a ``cmos_dff``,
the first stage of a 1:8 demux, on a 1.2 V supply of its own. The ten flip-flops are clocked
from ``ckc``, the converted ÷2 clock. In ``rx_slice`` the same flip-flops are clocked from
the clock buffers of their demuxes, which the divider chain drives, and ``ckc`` drives only
the divider.

What the runs show
------------------

Every figure here comes from the schematics, run at ff with PRBS7. The lane bench at ff
(``signoff sim signoff/sawrex.toml lane --corner ff``, rotator code 231, boost 4) gave an lv
peak of 1.367 V against the 1.32 V of row ``lv_lane``, on node ``s1`` of ``xload7`` to
ground, 107 mV above the 1.26 V supply. A later run at ff, at rotator code 235 after the
RTL and the sampler had changed, gave 1.367 V on the same node. The peak stayed under the
limit at tt (1.310 V), ss (1.256 V) and ss_cold (1.294 V).

The same deck was run again by hand with probes on the loads. Node ``s1`` of every one of the
ten flip-flops reached 1.366 to 1.367 V, each time on a falling edge of ``ckc``. With ten
flip-flop clocks on it, ``ckc`` took 92 to 98 ps from 10% to 90%, against 36 to 38 ps for
the converter output ``o7``. As ``ck`` falls, the local ``ckb`` of the flip-flop rises within
about 50 ps, and ``m2`` and ``s1`` are kicked to 1.355 and 1.367 V before the slave gate
closes.

Attempts
--------

Each attempt changed the lane deck only. ``analog/`` was not changed.

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - Clock path as in ``rx_slice``: ``cmos_div8`` on ``ckc``, ten ``cmos_demux8_clocks`` on
       its output, and each flip-flop on the buffer of its own demux (by hand, code 231).
     - No operating point under KLU, with ``itl1=1000 itl6=200``, with nodesets on the
       counter and CLK250, with nodesets on the clock path and the counter, with ``.ic`` on
       the counter only, or under the default solver. With ``.ic`` on the clock path and the counter it
       converged and ran: lv peak 1.418 V, between the divider's ``d1`` and ``ckn``.
   * - One ``cmos_demux8_clocks`` fed from ``ckc``, its ``cks`` clocking all ten flip-flops (by
       hand, code 231). This is not the ``rx_slice`` clock path, and it served to test the
       clock edge alone.
     - ``ckc`` edges 39 to 40 ps and ``cks`` edges 57 ps. Node ``s1`` of every flip-flop still
       reached 1.350 V, and the master feedback node ``mf`` of ``xload5`` 1.372 V.
   * - The first change with the ``.ic``, under signoff at tt and ff (codes from the RTL,
       tree as of 15:15 UTC).
     - At tt no operating point (the transient operating point stopped on the bias block's
       ``xq1``). At ff 0 errors in 136 bits, eye 112.1 mVppd and 0.842 UI, lv peak 1.418 V
       on the divider's ``d1`` again, and 563 CPU s for the deck, against 360 and 455 s
       in the two ff runs with ten flip-flops on ``ckc``.

Faster clock edges at the flip-flops leave their nodes about 0.1 V past the 1.26 V supply,
and the ``rx_slice`` clock path adds the divider's ``d1``, which is the worst node of the
demux bench as well (demux-cmos-stress.rst). The lane deck therefore keeps its ten
flip-flops on ``ckc``, and row ``lv_lane`` stays unmet at ff with 1.367 V.

What the circuits would need
----------------------------

``cmos_dff`` would need its held nodes to stay within 60 mV of the rails at ff when the
clock switches. Its master and slave transmission gates have a PMOS twice as wide as the
NMOS, so the kicks of ``ck`` and ``ckb`` need not cancel. Gates of equal widths brought its
nodes to 1.31 V at tt but cost errors at ss_cold (demux-cmos-stress.rst). No lane run
isolated the share of each gate. ``cmos_div8`` would need the change to ``d1`` that the same note names. Once the
divider holds the limit, the lane deck can take the ``rx_slice`` clock path, which still
needs a way to its operating point at tt.

Of the flip-flop changes tried since (demux-cmos-stress.rst, attempts 5 to 8), the one with
both clock phases one stage after ``ck`` gave 1.325 V in a probe of ten flip-flops on a 97 ps
clock at ff, but it missed CMOS hold at ss_cold in the demux bench and is not in the design.
No lane run was made with it.
