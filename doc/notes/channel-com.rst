Channel operating margin
========================

``make channel`` ends with ``python -m channel.com``. It writes the scikit-rf network of
channel/make_channel.py from 10 MHz to 40 GHz in 10 MHz steps to
``build/channel/com/channel.s4p``, with the ports put in COM's order (inp 1, outp 2, inn 3,
outn 4), and runs pychopmarg 3.4 (IEEE 802.3 Annex 93A) at 16 GBd NRZ. pychopmarg's own
NRZ configuration (its 802.3by set) is the base, and the following is changed:

- The CTLE's zero and first pole sit at fb/4 and its second pole at fb, with fb = 16 GBd,
  as Annex 93A places them. The gain range stays 0 to -12 dB.
- The transmitter FFE is off (every tap held at 0), because the bench transmitter has none.
- No receiver FFE: pychopmarg asserts on an empty one, so a fixed FFE of one cursor tap of
  1 stands in.
- No DFE: pychopmarg's cursor search reads the first DFE tap's limits, so one tap with
  limits of 0 stands in. The one-tap case has limits of -1 and +1.
- The project's impairments are 0.6 ps rms random jitter (0.0096 UI), no dual-Dirac jitter,
  and 1 mVrms at the pads, spread evenly from DC to 8 GHz (eta_0 = 1.25e-7 V²/GHz). The
  bench transmitter adds no noise, so SNR_TX is 200 dB. pychopmarg refuses an SNR outside
  25 to 35 dB, so the value is set after its range check.

The package and die model of the base configuration is kept at both ends, on top of the
packages that the channel holds already. Note that this configuration gives the receiver die
0.9 pF and 0.15 nH, and the transmitter die 40 fF and 0.13 nH, because its C_d and L_s lists
are read as one value for each end. pychopmarg prints no eye height, so
the script takes 2(As - Ani) at the cursor, at the base configuration's detector error
ratio of 1e-5.

Figures
-------

One run of ``python -m channel.com`` on 2026-12-21 (22 CPU s) gave:

==============================  ========  ==========  ============  ===========
impairments                     DFE taps  COM, dB     eye, mV       CTLE g_DC
==============================  ========  ==========  ============  ===========
base (A_DD 0.05, SNR_TX 27 dB)  0         0.92        14.3          -12 dB
base                            1         5.33        62.6          -9 dB
project                         0         2.35        33.6          -12 dB
project                         1         8.30        81.5          -9 dB
==============================  ========  ==========  ============  ===========

Without a DFE the search ends at the CTLE's largest boost, and the residual ISI (23 mV rms
against a 71 mV cursor) sets the margin.

Against the figures of the design review
----------------------------------------

The design review gave 2.28 dB (base) and 5.63 dB (project) with no DFE, and 3.31 and
8.41 dB with one tap. Runs of the same script with the CTLE's zero and poles left at the
base configuration's 25.78 GBd values (6.45, 6.45 and 25.78 GHz) gave 2.14, 5.46, 3.57 and
8.42 dB in the order base, base with DFE, project, project with DFE. These are within
0.2 dB of the review's figures if its project figure without DFE (5.63 dB) and its base
figure with one tap (3.31 dB) are exchanged. The runs show that the CTLE's placement
accounts for most of the difference. They do not show where the remaining 0.1 to 0.2 dB
comes from. The review's settings were not recorded, so the exchange is not confirmed.
Two other causes were ruled out: a file in make_channel's own port order gives about
-11 dB in every case, and a 64-sample UI moved no figure by more than 0.07 dB.

The die model matters as much. With both dies at 200 fF (the project's pad estimate) and
10 pH, the four figures were 3.06, 6.41, 5.05 and 9.83 dB.
