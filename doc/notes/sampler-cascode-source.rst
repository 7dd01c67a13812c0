Trim cascode source after a code jump
=====================================

Each samp_master steers its trim cells into qn or qp through lv NMOS switches. Two hv
cascodes (XMCN, XMCP, gates at 0.74 VCC) sit between the switch drains (tn, tp) and the
latch outputs, so that no lv device sees the 2.5 V of the outputs. Fixed cells of one
unit on tn and two on tp (5.6 uA a unit) balanced code 0 and kept each cascode
conducting at every code.

The first offset bench runs changed the trim codes while the sampler ran, as offset_cal
does. In one run (tt, mismatch seed 1) the tn node of D3's master rose to 1.39 V after
its code went from 0 to -16, which leaves tn with its single fixed unit. The operating
point at -16 puts tn at 1.20 V, which is all the sampler bench saw, because its stress
runs started from an operating point at each end code. A dump of the run showed tn still
rising when the code moved on, and the cascode gates moving by up to 90 mV with the
latch swing above them.

The sampler bench now jumps from +15 to -16 and from -16 to +15 after 300 ps, with a
100 ps edge on the trim bits, and runs 1.5 ns. Hand runs of these two transients
(schematic) gave the peak across lv terminals below. The trim range is the threshold
change at codes -16 and +15 from the same hand runs at tt (first-edge decisions).

=====================================================  ======  ======  =========  ==============
change                                                 tt      ff      ss_cold    range at tt, mV
=====================================================  ======  ======  =========  ==============
none                                                   1.457                      -25.5 / +23.8
fixed cells 4 and 5 units                              1.333
fixed cells 4 and 5 units, 190 fF on the gates         1.321
190 fF on the gates                                    1.445
gates at 0.70 VCC                                      1.362
gates at 0.66 VCC                                      1.289
gates at 0.66 VCC, fixed cells 2 and 3                 1.270   1.380
gates at 0.60 VCC, fixed cells 2 and 3                         1.314   1.230      -23.7 / +22.1
the same with 40 um cascodes                                                      -24.5 / +22.9
the same with 40 um cascodes and a 6% larger unit              no op   1.230
fixed cells 17 and 18 units                            1.291   1.325              -25.3 / +23.7
the same with XMI3 and XMI4 two and four times wider           1.302
=====================================================  ======  ======  =========  ==============

Lower gates fix the cascode sources but starve the cells at full current: at -16 the tp
side carries 34 units through a cascode that then needs 1.1 V of gate to source at tt,
and the cells lose the channel-length gain they had at the higher drain voltage, so the
range fell below the limits. With wider cascodes and a larger unit to win it back, the
operating point of the second stress run failed at ff. More fixed current keeps every
cascode at 95 uA or more, and with it the highest lv peak at tt and ff was no longer at
a cascode source. The remaining peak was the inverter of the sign bit, which drives sixteen switch
gates and overshot its 1.26 V supply at ff on the input edge. XMI3 and XMI4 are now two
and four times wider.

The fix is the last line. The sampler bench (schematic, signoff sim) then printed:

=========  ==========  =========  ===========  ===========  ============
corner     vce_peak_v  lv_peak_v  trim_min_mv  trim_max_mv  trim_step_mv
=========  ==========  =========  ===========  ===========  ============
tt         1.417       1.256      -25.34       23.63        1.703
ff         1.548       1.302      -24.62       22.89        1.701
ss         1.332       1.204      -25.65       23.88        1.678
=========  ==========  =========  ===========  ===========  ============

The extra fixed current is 16 units a side, 0.18 mA a master from VCC, and lowers the
master's output common mode by 19 mV.
