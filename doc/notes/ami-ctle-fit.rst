AMI CTLE fit
============

The AMI model takes the front end from pad to sampler input, so each boost code is fitted
as the ratio of the sampler-input response to the pad response of
``model.blocks.front_end_ac``. With ``model.link.fit_front_end`` left free, the fits of
the schematic's runs at tt, ss and ff came out stable at most codes, but boost 0 ended
with a quality of -0.37 on a peak at 1.2e16 Hz at ss and of -2.8 on a peak at 2.9e15 Hz at
ff. Those are right-half-plane pole pairs far above the band, which ``AMI_Init`` refuses,
so the file could not be written from them. Boost 1 at tt ended with a delay of -0.12 ps,
which no causal filter has. The ratio holds two CTLE stages, and the form has a single zero, so the
least squares moved its quadratic far above the band and used it as a real pole near
8 GHz (a quality near 0.01 on a peak near 700 GHz) at most codes.

``ami.write_ami.ctle_fits`` now refits a code within bounds where the free fit is not
stable or runs past 10 THz: every frequency from 10 MHz to 10 THz and the quality from
0.01 to 10, from the free fit as the start. The refit was needed at tt boost 1 and 2, ss
boost 0, 6 and 7, and ff boost 0 and 1, and some parameters sit on a bound (a pole at
10 THz, which drops out of the band, or a quality of 0.01). The ratios are then fitted within 0.14 to 0.86 dB up to
40 GHz and 0.14 to 0.82 dB up to 16 GHz at every code and corner. A form with a second
zero would fit the two stages better, but the specification's model and the library keep
the form of ``model.link.front_end_form``.
