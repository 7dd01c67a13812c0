* CTLE front-end testbench

.param code=0 delay_a=0 delay_b=1 sine_amp=0

* Supply each block through its own ammeter
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_lv}
Vccb vcc vcc_bias 0
Vcct vcc vcc_term 0
Vddt vdd vdd_term 0
Vcc1 vcc vcc_ctle1 0
Vdd1 vdd vdd_ctle1 0
Vcc2 vcc vcc_ctle2 0
Vdd2 vdd vdd_ctle2 0
Viref iref_supply 0 {vdd}
Iref iref_supply iref 100u
Virefb irefb_supply 0 {vdd}
Irefb irefb_supply irefb 100u

* Send PRBS7 from two bench transmitters
* Each pin is a PWL source in series with a sine source behind 50 ohm. The delay
* parameters move a pattern past the end of a run to silence it.
* begin of the sources written by benches/ctle_stimulus.py
VTXAP txap_source txap_sine PWL(
+ 0.00p 0  52.50p 0  72.50p -0.4  427.50p -0.4  447.50p 0.4  490.00p 0.4
+ 510.00p -0.4  802.50p -0.4  822.50p 0.4  927.50p 0.4  947.50p -0.4  1177.50p -0.4
+ 1197.50p 0.4  1240.00p 0.4  1260.00p -0.4  1302.50p -0.4  1322.50p 0.4  1365.00p 0.4
+ 1385.00p -0.4  1552.50p -0.4  1572.50p 0.4  1802.50p 0.4  1822.50p -0.4  1927.50p -0.4
+ 1947.50p 0.4  1990.00p 0.4  2010.00p -0.4  2177.50p -0.4  2197.50p 0.4  2240.00p 0.4
+ 2260.00p -0.4  2302.50p -0.4  2322.50p 0.4  2427.50p 0.4  2447.50p -0.4  2552.50p -0.4
+ 2572.50p 0.4  2740.00p 0.4  2760.00p -0.4  2802.50p -0.4  2822.50p 0.4  2865.00p 0.4
+ 2885.00p -0.4  2927.50p -0.4  2947.50p 0.4  2990.00p 0.4  3010.00p -0.4  3115.00p -0.4
+ 3135.00p 0.4  3427.50p 0.4  3447.50p -0.4  3490.00p -0.4  3510.00p 0.4  3552.50p 0.4
+ 3572.50p -0.4  3802.50p -0.4  3822.50p 0.4  3990.00p 0.4  4010.00p -0.4  4177.50p -0.4
+ 4197.50p 0.4  4240.00p 0.4  4260.00p -0.4  4365.00p -0.4  4385.00p 0.4  4427.50p 0.4
+ 4447.50p -0.4  4552.50p -0.4  4572.50p 0.4  4677.50p 0.4  4697.50p -0.4  4740.00p -0.4
+ 4760.00p 0.4  4865.00p 0.4  4885.00p -0.4  4927.50p -0.4  4947.50p 0.4  4990.00p 0.4
+ 5010.00p -0.4  5052.50p -0.4  5072.50p 0.4  5177.50p 0.4  5197.50p -0.4  5240.00p -0.4
+ 5260.00p 0.4  5490.00p 0.4  5510.00p -0.4  5552.50p -0.4  5572.50p 0.4  5677.50p 0.4
+ 5697.50p -0.4  5865.00p -0.4  5885.00p 0.4  5990.00p 0.4  6010.00p -0.4  6052.50p -0.4
+ 6072.50p 0.4  6115.00p 0.4  6135.00p -0.4  6240.00p -0.4  6260.00p 0.4  6302.50p 0.4
+ 6322.50p -0.4  6365.00p -0.4  6385.00p 0.4  6552.50p 0.4  6572.50p -0.4  6615.00p -0.4
+ 6635.00p 0.4  6802.50p 0.4  6822.50p -0.4  6927.50p -0.4  6947.50p 0.4  7052.50p 0.4
+ 7072.50p -0.4  7177.50p -0.4  7197.50p 0.4  7240.00p 0.4  7260.00p -0.4  7302.50p -0.4
+ 7322.50p 0.4  7365.00p 0.4  7385.00p -0.4  7427.50p -0.4  7447.50p 0.4  7490.00p 0.4
+ 7510.00p -0.4  7552.50p -0.4  7572.50p 0.4
+ ) td={delay_a}
VTXAN txan_source txan_sine PWL(
+ 0.00p 0  52.50p 0  72.50p 0.4  427.50p 0.4  447.50p -0.4  490.00p -0.4
+ 510.00p 0.4  802.50p 0.4  822.50p -0.4  927.50p -0.4  947.50p 0.4  1177.50p 0.4
+ 1197.50p -0.4  1240.00p -0.4  1260.00p 0.4  1302.50p 0.4  1322.50p -0.4  1365.00p -0.4
+ 1385.00p 0.4  1552.50p 0.4  1572.50p -0.4  1802.50p -0.4  1822.50p 0.4  1927.50p 0.4
+ 1947.50p -0.4  1990.00p -0.4  2010.00p 0.4  2177.50p 0.4  2197.50p -0.4  2240.00p -0.4
+ 2260.00p 0.4  2302.50p 0.4  2322.50p -0.4  2427.50p -0.4  2447.50p 0.4  2552.50p 0.4
+ 2572.50p -0.4  2740.00p -0.4  2760.00p 0.4  2802.50p 0.4  2822.50p -0.4  2865.00p -0.4
+ 2885.00p 0.4  2927.50p 0.4  2947.50p -0.4  2990.00p -0.4  3010.00p 0.4  3115.00p 0.4
+ 3135.00p -0.4  3427.50p -0.4  3447.50p 0.4  3490.00p 0.4  3510.00p -0.4  3552.50p -0.4
+ 3572.50p 0.4  3802.50p 0.4  3822.50p -0.4  3990.00p -0.4  4010.00p 0.4  4177.50p 0.4
+ 4197.50p -0.4  4240.00p -0.4  4260.00p 0.4  4365.00p 0.4  4385.00p -0.4  4427.50p -0.4
+ 4447.50p 0.4  4552.50p 0.4  4572.50p -0.4  4677.50p -0.4  4697.50p 0.4  4740.00p 0.4
+ 4760.00p -0.4  4865.00p -0.4  4885.00p 0.4  4927.50p 0.4  4947.50p -0.4  4990.00p -0.4
+ 5010.00p 0.4  5052.50p 0.4  5072.50p -0.4  5177.50p -0.4  5197.50p 0.4  5240.00p 0.4
+ 5260.00p -0.4  5490.00p -0.4  5510.00p 0.4  5552.50p 0.4  5572.50p -0.4  5677.50p -0.4
+ 5697.50p 0.4  5865.00p 0.4  5885.00p -0.4  5990.00p -0.4  6010.00p 0.4  6052.50p 0.4
+ 6072.50p -0.4  6115.00p -0.4  6135.00p 0.4  6240.00p 0.4  6260.00p -0.4  6302.50p -0.4
+ 6322.50p 0.4  6365.00p 0.4  6385.00p -0.4  6552.50p -0.4  6572.50p 0.4  6615.00p 0.4
+ 6635.00p -0.4  6802.50p -0.4  6822.50p 0.4  6927.50p 0.4  6947.50p -0.4  7052.50p -0.4
+ 7072.50p 0.4  7177.50p 0.4  7197.50p -0.4  7240.00p -0.4  7260.00p 0.4  7302.50p 0.4
+ 7322.50p -0.4  7365.00p -0.4  7385.00p 0.4  7427.50p 0.4  7447.50p -0.4  7490.00p -0.4
+ 7510.00p 0.4  7552.50p 0.4  7572.50p -0.4
+ ) td={delay_a}
VTXBP txbp_source txbp_sine PWL(
+ 0.00p 0  52.50p 0  72.50p 0.4  115.00p 0.4  135.00p -0.4  177.50p -0.4
+ 197.50p 0.4  365.00p 0.4  385.00p -0.4  490.00p -0.4  510.00p 0.4  615.00p 0.4
+ 635.00p -0.4  740.00p -0.4  760.00p 0.4  802.50p 0.4  822.50p -0.4  865.00p -0.4
+ 885.00p 0.4  927.50p 0.4  947.50p -0.4  990.00p -0.4  1010.00p 0.4  1052.50p 0.4
+ 1072.50p -0.4  1115.00p -0.4  1135.00p 0.4  1552.50p 0.4  1572.50p -0.4  1927.50p -0.4
+ 1947.50p 0.4  1990.00p 0.4  2010.00p -0.4  2302.50p -0.4  2322.50p 0.4  2427.50p 0.4
+ 2447.50p -0.4  2677.50p -0.4  2697.50p 0.4  2740.00p 0.4  2760.00p -0.4  2802.50p -0.4
+ 2822.50p 0.4  2865.00p 0.4  2885.00p -0.4  3052.50p -0.4  3072.50p 0.4  3302.50p 0.4
+ 3322.50p -0.4  3427.50p -0.4  3447.50p 0.4  3490.00p 0.4  3510.00p -0.4  3677.50p -0.4
+ 3697.50p 0.4  3740.00p 0.4  3760.00p -0.4  3802.50p -0.4  3822.50p 0.4  3927.50p 0.4
+ 3947.50p -0.4  4052.50p -0.4  4072.50p 0.4  4240.00p 0.4  4260.00p -0.4  4302.50p -0.4
+ 4322.50p 0.4  4365.00p 0.4  4385.00p -0.4  4427.50p -0.4  4447.50p 0.4  4490.00p 0.4
+ 4510.00p -0.4  4615.00p -0.4  4635.00p 0.4  4927.50p 0.4  4947.50p -0.4  4990.00p -0.4
+ 5010.00p 0.4  5052.50p 0.4  5072.50p -0.4  5302.50p -0.4  5322.50p 0.4  5490.00p 0.4
+ 5510.00p -0.4  5677.50p -0.4  5697.50p 0.4  5740.00p 0.4  5760.00p -0.4  5865.00p -0.4
+ 5885.00p 0.4  5927.50p 0.4  5947.50p -0.4  6052.50p -0.4  6072.50p 0.4  6177.50p 0.4
+ 6197.50p -0.4  6240.00p -0.4  6260.00p 0.4  6365.00p 0.4  6385.00p -0.4  6427.50p -0.4
+ 6447.50p 0.4  6490.00p 0.4  6510.00p -0.4  6552.50p -0.4  6572.50p 0.4  6677.50p 0.4
+ 6697.50p -0.4  6740.00p -0.4  6760.00p 0.4  6990.00p 0.4  7010.00p -0.4  7052.50p -0.4
+ 7072.50p 0.4  7177.50p 0.4  7197.50p -0.4  7365.00p -0.4  7385.00p 0.4  7490.00p 0.4
+ 7510.00p -0.4  7552.50p -0.4  7572.50p 0.4  7615.00p 0.4  7635.00p -0.4  7740.00p -0.4
+ 7760.00p 0.4  7802.50p 0.4  7822.50p -0.4  7865.00p -0.4  7885.00p 0.4  8052.50p 0.4
+ 8072.50p -0.4  8115.00p -0.4  8135.00p 0.4  8302.50p 0.4  8322.50p -0.4  8427.50p -0.4
+ 8447.50p 0.4  8552.50p 0.4  8572.50p -0.4  8677.50p -0.4  8697.50p 0.4  8740.00p 0.4
+ 8760.00p -0.4  8802.50p -0.4  8822.50p 0.4  8865.00p 0.4  8885.00p -0.4  8927.50p -0.4
+ 8947.50p 0.4  8990.00p 0.4  9010.00p -0.4  9052.50p -0.4  9072.50p 0.4
+ ) td={delay_b}
VTXBN txbn_source txbn_sine PWL(
+ 0.00p 0  52.50p 0  72.50p -0.4  115.00p -0.4  135.00p 0.4  177.50p 0.4
+ 197.50p -0.4  365.00p -0.4  385.00p 0.4  490.00p 0.4  510.00p -0.4  615.00p -0.4
+ 635.00p 0.4  740.00p 0.4  760.00p -0.4  802.50p -0.4  822.50p 0.4  865.00p 0.4
+ 885.00p -0.4  927.50p -0.4  947.50p 0.4  990.00p 0.4  1010.00p -0.4  1052.50p -0.4
+ 1072.50p 0.4  1115.00p 0.4  1135.00p -0.4  1552.50p -0.4  1572.50p 0.4  1927.50p 0.4
+ 1947.50p -0.4  1990.00p -0.4  2010.00p 0.4  2302.50p 0.4  2322.50p -0.4  2427.50p -0.4
+ 2447.50p 0.4  2677.50p 0.4  2697.50p -0.4  2740.00p -0.4  2760.00p 0.4  2802.50p 0.4
+ 2822.50p -0.4  2865.00p -0.4  2885.00p 0.4  3052.50p 0.4  3072.50p -0.4  3302.50p -0.4
+ 3322.50p 0.4  3427.50p 0.4  3447.50p -0.4  3490.00p -0.4  3510.00p 0.4  3677.50p 0.4
+ 3697.50p -0.4  3740.00p -0.4  3760.00p 0.4  3802.50p 0.4  3822.50p -0.4  3927.50p -0.4
+ 3947.50p 0.4  4052.50p 0.4  4072.50p -0.4  4240.00p -0.4  4260.00p 0.4  4302.50p 0.4
+ 4322.50p -0.4  4365.00p -0.4  4385.00p 0.4  4427.50p 0.4  4447.50p -0.4  4490.00p -0.4
+ 4510.00p 0.4  4615.00p 0.4  4635.00p -0.4  4927.50p -0.4  4947.50p 0.4  4990.00p 0.4
+ 5010.00p -0.4  5052.50p -0.4  5072.50p 0.4  5302.50p 0.4  5322.50p -0.4  5490.00p -0.4
+ 5510.00p 0.4  5677.50p 0.4  5697.50p -0.4  5740.00p -0.4  5760.00p 0.4  5865.00p 0.4
+ 5885.00p -0.4  5927.50p -0.4  5947.50p 0.4  6052.50p 0.4  6072.50p -0.4  6177.50p -0.4
+ 6197.50p 0.4  6240.00p 0.4  6260.00p -0.4  6365.00p -0.4  6385.00p 0.4  6427.50p 0.4
+ 6447.50p -0.4  6490.00p -0.4  6510.00p 0.4  6552.50p 0.4  6572.50p -0.4  6677.50p -0.4
+ 6697.50p 0.4  6740.00p 0.4  6760.00p -0.4  6990.00p -0.4  7010.00p 0.4  7052.50p 0.4
+ 7072.50p -0.4  7177.50p -0.4  7197.50p 0.4  7365.00p 0.4  7385.00p -0.4  7490.00p -0.4
+ 7510.00p 0.4  7552.50p 0.4  7572.50p -0.4  7615.00p -0.4  7635.00p 0.4  7740.00p 0.4
+ 7760.00p -0.4  7802.50p -0.4  7822.50p 0.4  7865.00p 0.4  7885.00p -0.4  8052.50p -0.4
+ 8072.50p 0.4  8115.00p 0.4  8135.00p -0.4  8302.50p -0.4  8322.50p 0.4  8427.50p 0.4
+ 8447.50p -0.4  8552.50p -0.4  8572.50p 0.4  8677.50p 0.4  8697.50p -0.4  8740.00p -0.4
+ 8760.00p 0.4  8802.50p 0.4  8822.50p -0.4  8865.00p -0.4  8885.00p 0.4  8927.50p 0.4
+ 8947.50p -0.4  8990.00p -0.4  9010.00p 0.4  9052.50p 0.4  9072.50p -0.4
+ ) td={delay_b}
* end of the written sources

* Add the growing sine for the compression run
* Amplitude a side from sine_amp, 1 GHz, rising 75 times in 12 ns.
VSINAP txap_sine 0 dc 0 ac 0.5 SIN(0 {sine_amp} 1e9 0.5n -3.598e8)
VSINAN txan_sine 0 dc 0 ac -0.5 SIN(0 {-sine_amp} 1e9 0.5n -3.598e8)
VSINBP txbp_sine 0 0
VSINBN txbn_sine 0 0

* Drive the pads straight through the board's coupling capacitors
RTXAP txap_source txap 50
RTXAN txan_source txan 50
CACP txap rxp 100n
CACN txan rxn 100n

* Drive the second front end through the channel
* The transmitter pins carry the 200 fF pad of the lane's transmitter. The coupling
* capacitors sit at the transmitter end of the line, as in the lane.
RTXBP txbp_source txbp 50
RTXBN txbn_source txbn 50
XPADBP txbp 0 cparasitic c=200f
XPADBN txbn 0 cparasitic c=200f
CBCP txbp chbp 100n
CBCN txbn chbn 100n
.include $ROOT/channel/channel.sp
Xchannel chbp chbn rxbp rxbn channel

* Set MUTE low and BOOST from code
Vmute mute 0 0
Vb0 b0 0 {vdd_lv*(code-2*floor(code/2))}
Vb1 b1 0 {vdd_lv*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd_lv*floor(code/4)}

* Build the front end at the pads
Xbias iref vbh vgn vcm vcc_bias 0 bias
Xterm rxp rxn vcm mute vcc_term vdd_term 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc_ctle1 vdd_ctle1 0 ctle1
Xctle2 c1p c1n dp dn b0 b1 b2 vbh vgn vcc_ctle2 vdd_ctle2 0 ctle2

* Build the front end behind the channel
Xbiasb irefb vbhb vgnb vcmb vcc 0 bias
Xtermb rxbp rxbn vcmb mute vcc vdd 0 rx_term
Xctle1b rxbp rxbn c1bp c1bn vbhb vgnb vcc vdd 0 ctle1
Xctle2b c1bp c1bn dbp dbn b0 b1 b2 vbhb vgnb vcc vdd 0 ctle2

* Hold the sampler clocks in track
Vckp ckp_supply 0 {vdd-1.1}
Vckn ckn_supply 0 {vdd-0.85}
Rckp ckp_supply ckp 50
Rckn ckn_supply ckn 50
Vtrim trim 0 0

* Load each ctle2 with eight sampler masters and the bank's input tree
* Only their data inputs load ctle2, so their outputs are left open.
XCTP dp 0 cparasitic c=20f                         ; 100 um trunk
XCTN dn 0 cparasitic c=20f
XCBP dp 0 cparasitic c=40f                         ; eight 25 um branches
XCBN dn 0 cparasitic c=40f
XS0 dp dn ckp ckn q0p q0n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS1 dp dn ckp ckn q1p q1n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS2 dp dn ckp ckn q2p q2n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS3 dp dn ckp ckn q3p q3n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS4 dp dn ckp ckn q4p q4n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS5 dp dn ckp ckn q5p q5n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS6 dp dn ckp ckn q6p q6n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS7 dp dn ckp ckn q7p q7n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master

XCTBP dbp 0 cparasitic c=20f                       ; 100 um trunk
XCTBN dbn 0 cparasitic c=20f
XCBBP dbp 0 cparasitic c=40f                       ; eight 25 um branches
XCBBN dbn 0 cparasitic c=40f
XSB0 dbp dbn ckp ckn r0p r0n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB1 dbp dbn ckp ckn r1p r1n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB2 dbp dbn ckp ckn r2p r2n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB3 dbp dbn ckp ckn r3p r3n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB4 dbp dbn ckp ckn r4p r4n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB5 dbp dbn ckp ckn r5p r5n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB6 dbp dbn ckp ckn r6p r6n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master
XSB7 dbp dbn ckp ckn r7p r7n trim trim trim trim trim vbhb vgnb vcc vdd 0 samp_master

* Set up the solver
* With the default 1 uV and 1 pA the channel's states took twice the iterations a step,
* and a relative tolerance of 2e-3 saves a further sixth. KLU finds each operating point
* three times faster than the default solver, which needed gmin stepping for every one.
.option vntol=1e-5 abstol=1e-10 reltol=2e-3 klu

.control
let vce_peak_v = 0
let lv_peak_v = 0
let supply_lv = 0
echo "ctle: operating point"
op
let supply_lv = v(vdd)

* Report block currents and levels
let ibias_ma = 1000*i(vccb)
let iterm_ma = 1000*(i(vcct)+i(vddt))
let ictle1_ma = 1000*(i(vcc1)+i(vdd1))
let ictle2_ma = 1000*(i(vcc2)+i(vdd2))
let vcm_v = v(vcm)
let out_cm_v = (v(dp)+v(dn))/2
let ctle1_cm_v = (v(c1p)+v(c1n))/2
echo "ibias_ma = $&ibias_ma"
echo "iterm_ma = $&iterm_ma"
echo "ictle1_ma = $&ictle1_ma"
echo "ictle2_ma = $&ictle2_ma"
echo "vcm_v = $&vcm_v"
echo "out_cm_v = $&out_cm_v"
echo "ctle1_cm_v = $&ctle1_cm_v"

* Sweep the BOOST codes
foreach c 0 1 2 3 4 5 6 7
  let bit0 = $c - 2*floor($c/2)
  let bit1 = floor($c/2) - 2*floor($c/4)
  let bit2 = floor($c/4)
  alter vb0 dc = $&supply_lv * bit0
  alter vb1 dc = $&supply_lv * bit1
  alter vb2 dc = $&supply_lv * bit2
  echo "ctle: ac at code $c"
  ac lin 3 1e6 8e9
  let response = db((v(dp)-v(dn))/(v(rxp)-v(rxn)))
  let dc = response[0]
  let g8 = response[2]
  let peak = g8 - dc
  echo "dc_db_b$c = $&dc"
  echo "g8_db_b$c = $&g8"
  echo "peak_db_b$c = $&peak"
  destroy all
end

* Send PRBS7 straight at the pads at the lowest boost
alterparam code = 0
reset
echo "ctle: PRBS7 at the pads, code 0"
tran 2p 8.2n 0 10p
.endc
.include stress/ctle.cmd
.control

* Send it again at the highest boost, and through the channel
alterparam code = 7
alterparam delay_b = 0
reset
echo "ctle: PRBS7 at the pads and through the channel, code 7"
tran 2p 12n 0 10p
set wr_singlescale
set wr_vecnames
let pad = v(rxbp)-v(rxbn)
let out = v(dbp)-v(dbn)
wrdata lane.tsv pad out
.endc
.include stress/ctle.cmd
.control

* Find the compression point at the highest boost
* The sine overdrives the pads beyond any transmitter, so its stress is not judged.
alterparam delay_a = 1
alterparam delay_b = 1
alterparam sine_amp = 0.02
reset
echo "ctle: growing 1 GHz sine at the pads, code 7"
tran 2p 12.6n 0 10p
let pad = v(rxp)-v(rxn)
let out = v(dp)-v(dn)
wrdata compression.tsv pad out

echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
