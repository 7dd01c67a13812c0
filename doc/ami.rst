IBIS-AMI receiver model
=======================

The Sawrex AMI model is a C++ library, ``libsawrex_rx.so``, with the parameter file
``ami/sawrex_rx.ami``. It starts at the receiver pad, where the IBIS model ends, and
carries the front-end CTLE, the eight quarter-rate samplers, the phase decision's vote
rule and the second-order CDR filter of the logic. ``AMI_Init`` applies the CTLE to the
impulse response (``Init_Returns_Impulse`` is True), and ``AMI_GetWave`` applies the same
CTLE to the waveform and recovers the clock with the loop that the transistors and the RTL
close.

Building
--------

You build the library with g++ from ``ami/Makefile``::

    make -C ami                  # ami/build/libsawrex_rx.so
    make -C ami BUILD=/some/dir  # /some/dir/libsawrex_rx.so

The flags are ``-O2 -std=c++17 -fPIC -shared``. The library is built with no
host-tuned ``-march`` flag, so it runs on any x86-64 host. ``tests/test_ami_lib.py`` builds it into
a temporary folder and loads it through pyibis-ami's ``AMIModel``.

Parameters
----------

Every parameter is ``Usage In``. The three settings below are user choices of Format
Range, and the rest are Format Corner values that follow the simulation corner (typ from
tt, min from ss, max from ff).

================== ======= ======= ===========================================================
parameter          default range   meaning
================== ======= ======= ===========================================================
``boost``          4       0 to 7  CTLE boost code, as the BOOST register (4 is its reset value)
``kp_shift``       6       0 to 15 proportional gain 2^-kp_shift of the CDR filter, 15 turns it off
``ki_shift``       13      0 to 15 integral gain 2^-ki_shift, 15 turns it off
``latency_cycles`` 2       Corner  CLK250 cycles from the samplers to the logic
``ctle.boost_N``           Corner  fit of the front end for boost code N (gain, zero_hz,
                                   pole_hz, peak_hz, quality, delay_s)
================== ======= ======= ===========================================================

The defaults of the settings are those of the register block after reset. The latency is
the one that the ami bench's latency deck measured on the transistors at each corner (the
sample-to-DATA time of 4.888 ns at tt, 5.102 ns at ss and 4.758 ns at ff, two CLK250 cycles
at each, schematic runs of ``make models`` on 2026-12-21). The CTLE
table must hold all eight codes, and ``AMI_Init`` fails with a message that names the
fault when the string is garbled, a value is no number or out of range, a name is unknown,
or a fit is missing or unstable. ``Ignore_Bits`` is 20,000, which covers the phase
acquisition with no frequency offset. A 200 ppm offset takes about 170,000 bits to pull in
at the default gains, so you should run at least that many bits before you judge an eye
with an offset.

``ami/write_ami.py`` writes the file from the corner figures of tt, ss and ff
(``write FIGURES_TT FIGURES_SS FIGURES_FF``) and checks one corner's fresh figures against
it (``check FIGURES``). Each fit is written to 6 significant digits. A fresh fit is held
to the file by its response, which may differ by 2e-3 of its value from 10 MHz to 40 GHz,
because single parameters of a fit with a pole at its bound moved by 1.6e-3 when 1e-6 of
noise was added to the ac data. ``ctle_fits`` fits ``model.link.front_end_form``
to the ratio of the sampler-input response to the pad response of
``model.blocks.front_end_ac``, one fit a boost code. Where the free fit leaves an unstable
or unbounded response (a negative quality on a peak far above the band), it is refitted
with each frequency held from 10 MHz to 10 THz and the quality from 0.01 to 10.

CTLE
----

The CTLE is the fitted form

    H(s) = K (1 + s/wz) / ((1 + s/wp)^2 (1 + s/(Q w0) + (s/w0)^2)) exp(-s td)

made into an FIR at the sample interval T. Each tap is the response of H to a triangle
of half-width T, read at a multiple of T. The filter is then exact for an input that is
linear between its samples, which is how the samplers read the waveform. It is causal, it
keeps the DC gain and the delay td to any fraction of a sample without a fractional-delay
filter, and it needs no case for real, double or complex poles. A bilinear transform was
not used because it warps the 65 GHz pole and the delay, and plain impulse invariance was
not used because the zero near 1 GHz leaves H large at the Nyquist frequency, which aliases.
The taps are computed once in ``AMI_Init`` from H on a DFT grid with 200 images each side
folded into the band, over at least 1 ns or 40 times the slowest time constant.

The triangle hold multiplies H by sinc^2(f T), so the response falls slightly short of the
fitted form near 16 GHz. The typical fit gave these errors up to 16 GHz:

================ ============ ================== ==============
samples per UI   magnitude    against H sinc^2   delay
================ ============ ================== ==============
32               0.028 dB     3e-6 dB            below 0.001 ps
16               0.11 dB      9e-5 dB            below 0.001 ps
8                0.44 dB      0.007 dB           below 0.001 ps
================ ============ ================== ==============

You should therefore use at least 16 samples a UI for an eye.

GetWave
-------

``AMI_GetWave`` filters each block of the waveform and keeps the filter's state, so the
blocks may have any length. The samplers read the filtered waveform by linear
interpolation. At rotator code c the data sampler Di of group g in CLK250 frame n reads at

    UI + (16 n + g) 4 UI + i UI + c UI/64

and edge sampler Ei half a UI later, where UI is the bit time given to ``AMI_Init``. Time
zero is the first sample of the first block. A decision is one above zero. The code is
held for a whole frame of 16 groups, and the next frame's D0 is read with the present
frame's code, as ``model/receiver.py`` does.

Each group gives one call by ``model.receiver.group_votes`` and ``window_call``: a decoder
with a transition votes up when Ei equals Di and down when Ei equals Di+1, the window calls
up above zero votes and down below it, holds inside it, and issues the opposite of its last
call when the group holds no transition. Two frames form a word of 32 calls, and its
balance s (up +1, down -1) enters the filter of ``rtl/cdr_filter.sv``:

    phase += Kp s + f,  f += Ki s

with a 24-bit phase accumulator (8 code bits and 16 fraction bits) that wraps at 256
codes, and a 20-bit frequency register that saturates at 8 codes a cycle. A word reaches
the phase register ``latency_cycles`` + 5 CLK250 cycles after its first frame was sampled.
The 5 cycles are those of ``rtl/widen.sv`` and ``rtl/cdr_filter.sv`` as ``model/loop.py``
feeds them (one to hold the first frame, one to pair it, one in the balance register and
two to the next 125 MHz edge). The rotator's delay follows each code change the short way
round, so the instants move continuously through a wrap.

The clock times follow the IBIS 7.0 specification (the clock_times argument of
AMI_GetWave), which puts each one exactly half a symbol time before the data is sampled,
as pyibis-ami's ``getWave`` also states. Each is therefore the instant of the edge sampler
before a data sampler, in seconds from the first sample. A call returns at most one time a bit of its block, in time order,
and fills the rest of those places and one more with -1. The times lag the waveform by
about one frame, because a frame is decided only once its last sample has arrived. Note
that pyibis-ami's ``getWave`` joins each call's whole clock array, so you should keep only
the times above zero from it, or collect them call by call.

The output parameter string of each call gives the code, the frequency register in codes a
cycle, the frames decided, the counts of up and down calls and each new frame's 16 calls
(bit g for group g, 1 meaning up), for example
``(sawrex_rx (code 57)(frequency_codes -1.627686)(frames 2912)(calls_up 16649)(calls_down 29943)(call_words 65535 0))``.

pyibis-ami's ``get_responses`` deconvolves the channel from the Init output by least
squares on a square matrix of the row size. With a row of 4096 samples that took about
200 CPU s in numpy's ``lstsq``, whatever the library does, so you should keep the row
short or call ``getWave`` alone.

Not modelled
------------

The library adds no noise, random jitter, sampler offset, sensitivity or aperture, and it
does not adapt the boost code. It models no large-signal compression of the front end, so
its eye is that of a linear front end. The sampler's clock-to-instant delay is a fixed
shift of every instant, which the loop takes up.

Tests
-----

``tests/test_ami_lib.py`` checks the Init impulse against ``front_end_form`` at boost 5 of
eight distinct fits (DC gain within 1e-4, magnitude within 0.05 dB to 16 GHz at 32 samples
a UI, delay within 0.01 ps), every aggressor row, the calls of 40 frames against
``model/receiver.py`` on a fixed pattern that reaches up, down, hold and toggle, an early
and a late clock, the filter against the RTL's arithmetic on 3000 fixed words at four gain
pairs (with the sign of a step, the wrap and the saturation), the library's order of words
and filter steps against ``rtl/widen.sv`` and ``rtl/cdr_filter.sv`` in Icarus over 160
frames at latencies of 2 and 3 cycles, the first code change after the latency, the clock times at +200 and -200 ppm over 280,000 PRBS7 bits, eight garbled
parameter strings, and the file's writer and checker.
