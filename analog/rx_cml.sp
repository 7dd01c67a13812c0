* Receiver slice, CML section
.subckt rx_cml rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 ckc vcc vdd vss

* bias and front end
Xbias iref vbh vgn vcm vcc vss bias
Xterm rxp rxn vcm mute vcc vdd vss rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc vdd vss ctle1
Xctle2 c1p c1n sp sn b0 b1 b2 vbh vgn vcc vdd vss ctle2

* samplers
Xbank sp sn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd vss sampler_bank

* second clock buffers
Xcb0 ck0p ck0n k0p k0n vbh vgn vcc vdd vss clk_buf
Xcb1 ck1p ck1n k1p k1n vbh vgn vcc vdd vss clk_buf
Xcb2 ck2p ck2n k2p k2n vbh vgn vcc vdd vss clk_buf
Xcb3 ck3p ck3n k3p k3n vbh vgn vcc vdd vss clk_buf

* even out the second buffers' loads
* Pair 2 drives the eight realign clock pairs on 150 um inside phase_decision, pair 3
* three clock pairs on 80 um and pair 0 two in cml_div2. The others get the difference
* as an estimate of about 8 fF a clock pair, until the instants bench shows what the
* extracted bank needs.
XCD0P k0p vss cparasitic c=78f           ; six clock pairs and 150 um
XCD0N k0n vss cparasitic c=78f
XCD1P k1p vss cparasitic c=94f           ; eight clock pairs and 150 um
XCD1N k1n vss cparasitic c=94f
XCD3P k3p vss cparasitic c=54f           ; five clock pairs and 70 um
XCD3N k3n vss cparasitic c=54f

* phase decision
Xphase d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n k2p k2n k3p k3n k3p k3n
+ r0p r0n r1p r1n callp calln vbh vgn vcc vdd vss phase_decision

* divider and 1:2 demuxes
Xdiv k0p k0n hp hn vbh vgn vcc vdd vss cml_div2
Xdm0 r0p r0n hp hn y00p y00n y01p y01n vbh vgn vcc vdd vss cml_demux2
Xdm1 r1p r1n hp hn y10p y10n y11p y11n vbh vgn vcc vdd vss cml_demux2
Xdm2 d2p d2n hp hn y20p y20n y21p y21n vbh vgn vcc vdd vss cml_demux2
Xdm3 d3p d3n hp hn y30p y30n y31p y31n vbh vgn vcc vdd vss cml_demux2
Xdm4 callp calln hp hn y40p y40n y41p y41n vbh vgn vcc vdd vss cml_demux2

* converters
Xcv0 y00p y00n o0 vbh vgn vcc vdd vss cml2cmos
Xcv1 y01p y01n o1 vbh vgn vcc vdd vss cml2cmos
Xcv2 y10p y10n o2 vbh vgn vcc vdd vss cml2cmos
Xcv3 y11p y11n o3 vbh vgn vcc vdd vss cml2cmos
Xcv4 y20p y20n o4 vbh vgn vcc vdd vss cml2cmos
Xcv5 y21p y21n o5 vbh vgn vcc vdd vss cml2cmos
Xcv6 y30p y30n o6 vbh vgn vcc vdd vss cml2cmos
Xcv7 y31p y31n o7 vbh vgn vcc vdd vss cml2cmos
Xcv8 y40p y40n o8 vbh vgn vcc vdd vss cml2cmos
Xcv9 y41p y41n o9 vbh vgn vcc vdd vss cml2cmos
Xcvc hp hn ckc vbh vgn vcc vdd vss cml2cmos
.ends rx_cml
