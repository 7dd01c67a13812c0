Sampler output load
===================

A data slave drives 208 ohm into the bases of its next stages. D2 and D3 carry the most:
the next-bit input of one early/late decoder (four bases a side), the data input of the
following decoder (three) and their cml_demux2 (two), nine bases a side. The sampler
bench now loads its slave with exactly these blocks, two ed_decoder and a cml_demux2 on
a 2 GHz clock buffer, with 150 um of wire. Before, it carried two samp_slave inputs
(two bases a side) and 100 um.

The sampler bench (schematic, signoff sim at each corner) gives:

=========  ===============  =================  ===========  ==============
corner     tcq_ps, before   tcq_ps, loaded     aperture_ps  sensitivity_mv
=========  ===============  =================  ===========  ==============
tt         18.8             23.5               16.3         0.50
ss         27.3             34.6               20.5         1.42
ff         14.1             17.5               13.0         0.20
ss_cold    21.2             26.6               17.4         0.90
=========  ===============  =================  ===========  ==============

The sampling instant moved by less than 0.1 ps at tt (6.49 ps before, 6.41 ps loaded)
and the aperture by less than 0.1 ps, because both are set in the master. The
clock-to-output delay grew by 3.4 to 7.3 ps, which the phase decision and the 1:2 demux
must absorb in their setup margins. The sensitivity at tt went from 0.37 to 0.50 mV,
because a small input now needs longer to swing the heavier slave within the quarter UI
that the bench allows.
