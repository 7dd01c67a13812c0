Sampler offset spread before trim
=================================

Each data sampler is trimmed by offset_cal with MUTE set, over a 5-bit range of about
-25 to +24 mV at the sampler input. In the first ten mismatch samples of the offset bench
(schematic, tt), the codes found spread by 6.0 codes rms, about 10 mV, and in seed 7 the
offset of D3 lay just beyond code -16, so offset_cal refused and row offset_trimmed failed.
The spread within a sample was 6.4 codes rms and the spread of the sample means 2.3 codes
rms, so most of it belongs to each sampler, not to the front end they share.

How the kit applies mismatch
----------------------------

The sample header that signoff writes loads the kit's mismatch sections for every device
type, with one seed a sample. The npn13G2 mismatch model draws one emitter-area factor for
each instance, with a sigma of 10% whatever Nx is. A larger emitter therefore does not
match better, and only parallel instances average the draw. The area factor scales the
saturation current and divides the emitter resistance, so at 0.6 mA in an Nx=1 device
(28.5 ohm of re) one sigma moves VBE by about 2.5 mV plus 1.7 mV. The MOS models draw a
threshold shift and a mobility factor that shrink with the square root of m x W x L, and
the resistors a sheet-resistance factor that shrinks with the root of their area. The kit's
devices take the instance parameter mm_ok, and a device with mm_ok=0 keeps its nominal
values and takes no draw from the sequence.

Isolation runs
--------------

The isolation deck holds sixteen samp_master instances on one data input, each with its
own clk_buf and samp_slave, under a 4 GHz clock pair through 50 ohm. The data comes through
50 ohm and ramps from -40 to +40 mV differential in 2 mV steps, one decision a step, and
each master's threshold is read from its slave output. Only one group of devices takes
mismatch in a run (mm_ok=1), the rest none. Schematic, tt, seed 1 unless noted:

===============================================================  ==========================
devices with mismatch                                            threshold spread, mV rms
===============================================================  ==========================
none (ramp of 1 mV steps)                                        0, all at one step
input pair (XQ1, XQ2)                                            5.7
regeneration pair (XQ3, XQ4)                                     4.1
neutralization dummies (XQ1D, XQ2D)                              0, all at one step
tail switch and tail source (XQ5, XQ6, XMT)                      0, all at one step
load resistors (XRL1, XRL2)                                      1.0, within one step
trim reference, MOS current cells, switches, hv cascodes         0.8, within one step
clock buffers, slaves and the bias block                         0.8, within one step
all                                                              7.3 (seed 1), 6.8 (seed 2)
===============================================================  ==========================

The two npn13G2 pairs set the spread. The input pair's thresholds follow the drawn areas,
for example +9.9 mV for areas of 0.88 and 1.08, against about +9 mV from the VBE shift
above. The trim DAC's current cells do not matter at 1 um by 0.5 um a unit.

The front end was run on its own as a DC operating point of bias, rx_term, ctle1 and ctle2
with MUTE set (seeds 1 to 10, a different draw from the bench's samples). Its output offset
ranged from -4.3 to +8.0 mV, 3.3 mV rms, which moves the four data samplers of a sample
alike.

The spread within a sample of the offset bench (6.4 codes, about 10.9 mV) is larger than
the 7.0 mV of the isolation runs. The bench was not run with one group at a time, so the
difference is not assigned.

Attempts
--------

The first two attempts were run on the isolation deck with all devices drawing mismatch
(seeds 1 and 2, sixteen masters each), the second and third on the sampler testbench
(signoff sim, schematic).

================================================================  =============  ============
change                                                            spread, mV     spread, mV
                                                                  seed 1         seed 2
================================================================  =============  ============
none                                                              7.3            6.8
1. input pair and its dummies as two Nx=1 instances a side        3.7            4.6
2. as 1, and the regeneration pair as two instances a side        2.9            2.8
================================================================  =============  ============

The second attempt also halves the power in each regeneration device. With it, the
sampler testbench at tt gave thresholds from +19.1 mV at code -16 to -17.9 mV at +15, so
rows trim_low and trim_high failed. Two input devices in parallel have half the emitter
resistance per side, so the pair's effective transconductance rose, each trim unit moved
the threshold less, and the step fell from 1.70 to about 1.19 mV.

The third attempt keeps the second and shares the trim reference among thirteen units
instead of eighteen, so the unit rises from 5.6 to 7.7 uA. The fixed cells then hold each
cascode at 130 uA or more. The cells carry 69 uA more a side at code 0, which lowers the
master's output common mode by about 14 mV. The
sampler testbench (signoff sim, schematic) printed:

=========  ===========  ===========  ============  ======  ===========  ==============  ==========  =========  =====
corner     trim_min_mv  trim_max_mv  trim_step_mv  tcq_ps  aperture_ps  sensitivity_mv  vce_peak_v  lv_peak_v  CPU s
=========  ===========  ===========  ============  ======  ===========  ==============  ==========  =========  =====
tt         -26.06       24.30        1.794         23.5    19.2         0.42            1.417       1.257      595
ss         -26.10       24.38        1.706         34.6    22.7         1.67            1.332       1.205      580
ff         -26.28       24.40        1.912         17.5    16.5         0.14            1.548       1.304      478
ss_cold    -25.88       24.14        1.763         26.6    20.2         0.67            1.239       1.232      452
=========  ===========  ===========  ============  ======  ===========  ==============  ==========  =========  =====

The clock-to-output delay is unchanged (23.5, 34.6, 17.5 and 26.6 ps before). The aperture
grew by 2.2 to 3.5 ps over the corners, because the added devices load the master outputs.
The step at ff, 1.91 mV at code -16, leaves 0.04 mV to the top of row trim_step. Each
master now has six more npn13G2, and adds one more base-emitter junction and two more
base-collector junctions to each side of the data input.

The lane bench with this master (signoff sim, schematic, 144 bits a corner) printed:

=========  ======  ==============  ============  ====================  ==========  ==========  =========  ===========
corner     errors  eye_height_mv   eye_width_ui  model_height_err_pct  vce_peak_v  lv_peak_v   energy_pj  deck CPU s
=========  ======  ==============  ============  ====================  ==========  ==========  =========  ===========
tt         0       116.6           0.816         4.4                   1.515       1.309       14.4       418
ss         0       108.0           0.838         10.5                  1.439       1.256                  399
=========  ======  ==============  ============  ====================  ==========  ==========  =========  ===========

No lane run of the same lane bench with the earlier master was made, so the change of the
eye from the added input capacitance is not separated from the other changes of the day.

The offset bench then met row offset_trimmed in its ten samples at tt (``signoff sim
signoff/sawrex.toml offset --samples 10 -j 2``, schematic). The codes spread by 3.2 codes
rms, against 6.0 before, and the largest was -9. The worst trimmed offset was 2.01 mV
(0.42 to 2.01 mV over the samples), and the peaks were 1.445 V collector to emitter and
1.269 V across lv terminals. The note on the offset bench holds the table.
