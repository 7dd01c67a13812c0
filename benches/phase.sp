* Phase decision testbench
.include ../analog/phase_decision.sp

.param hi={vdd} lo={vdd-0.25}
.param ckhi={vdd} cklo={vdd-0.3}

* supplies and bias
VCC vcc 0 {vdd}
VDD vdd 0 {vdd_lv}
VBLOCK vcc vcc_block 0
VBLOCK_LV vdd vdd_block 0
IREF vcc iref 100u
XBIAS iref vbh vgn vcm vcc 0 bias

* clocks and sampler data
* Every sampler takes its own data, 0.5 Vppd with 20 ps edges, so that the samples
* of every group can be set at will.
* begin of the sources written by benches/phase_stimulus.py
.param stop=6.9937n
VCK0P ck0p_source 0 PULSE({cklo} {ckhi} 240.00p 20p 20p 105p 250p)
VCK0N ck0n_source 0 PULSE({ckhi} {cklo} 240.00p 20p 20p 105p 250p)
RCK0P ck0p_source ck0p 50
RCK0N ck0n_source ck0n 50
VCK1P ck1p_source 0 PULSE({cklo} {ckhi} 271.25p 20p 20p 105p 250p)
VCK1N ck1n_source 0 PULSE({ckhi} {cklo} 271.25p 20p 20p 105p 250p)
RCK1P ck1p_source ck1p 50
RCK1N ck1n_source ck1n 50
VCK2P ck2p_source 0 PULSE({cklo} {ckhi} 302.50p 20p 20p 105p 250p)
VCK2N ck2n_source 0 PULSE({ckhi} {cklo} 302.50p 20p 20p 105p 250p)
RCK2P ck2p_source ck2p 50
RCK2N ck2n_source ck2n 50
VCK3P ck3p_source 0 PULSE({cklo} {ckhi} 333.75p 20p 20p 105p 250p)
VCK3N ck3n_source 0 PULSE({ckhi} {cklo} 333.75p 20p 20p 105p 250p)
RCK3P ck3p_source ck3p 50
RCK3N ck3n_source ck3n 50
VD0P d0p_source 0 PWL(
+ 0 {hi}  1865.00p {hi}  1885.00p {lo}  2115.00p {lo}  2135.00p {hi}  2365.00p {hi}
+ 2385.00p {lo}  2865.00p {lo}  2885.00p {hi}  3115.00p {hi}  3135.00p {lo}  3365.00p {lo}
+ 3385.00p {hi}  3615.00p {hi}  3635.00p {lo}  3865.00p {lo}  3885.00p {hi}  4115.00p {hi}
+ 4135.00p {lo}  4365.00p {lo}  4385.00p {hi}  4615.00p {hi}  4635.00p {lo}  4865.00p {lo}
+ 4885.00p {hi}  5115.00p {hi}  5135.00p {lo}  5365.00p {lo}  5385.00p {hi}  5615.00p {hi}
+ 5635.00p {lo}  5865.00p {lo}  5885.00p {hi}  6115.00p {hi}  6135.00p {lo}  6365.00p {lo}
+ 6385.00p {hi}
+ )
RD0P d0p_source d0p_in 50
VD0N d0n_source 0 PWL(
+ 0 {lo}  1865.00p {lo}  1885.00p {hi}  2115.00p {hi}  2135.00p {lo}  2365.00p {lo}
+ 2385.00p {hi}  2865.00p {hi}  2885.00p {lo}  3115.00p {lo}  3135.00p {hi}  3365.00p {hi}
+ 3385.00p {lo}  3615.00p {lo}  3635.00p {hi}  3865.00p {hi}  3885.00p {lo}  4115.00p {lo}
+ 4135.00p {hi}  4365.00p {hi}  4385.00p {lo}  4615.00p {lo}  4635.00p {hi}  4865.00p {hi}
+ 4885.00p {lo}  5115.00p {lo}  5135.00p {hi}  5365.00p {hi}  5385.00p {lo}  5615.00p {lo}
+ 5635.00p {hi}  5865.00p {hi}  5885.00p {lo}  6115.00p {lo}  6135.00p {hi}  6365.00p {hi}
+ 6385.00p {lo}
+ )
RD0N d0n_source d0n_in 50
VE0P e0p_source 0 PWL(
+ 0 {hi}  396.25p {hi}  416.25p {lo}  646.25p {lo}  666.25p {hi}  1396.25p {hi}
+ 1416.25p {lo}  1646.25p {lo}  1666.25p {hi}  1896.25p {hi}  1916.25p {lo}  2146.25p {lo}
+ 2166.25p {hi}  2396.25p {hi}  2416.25p {lo}  2646.25p {lo}  2666.25p {hi}  2896.25p {hi}
+ 2916.25p {lo}  3396.25p {lo}  3416.25p {hi}  3646.25p {hi}  3666.25p {lo}  3896.25p {lo}
+ 3916.25p {hi}  4146.25p {hi}  4166.25p {lo}  4396.25p {lo}  4416.25p {hi}  4646.25p {hi}
+ 4666.25p {lo}  4896.25p {lo}  4916.25p {hi}  5146.25p {hi}  5166.25p {lo}  5396.25p {lo}
+ 5416.25p {hi}  5646.25p {hi}  5666.25p {lo}  5896.25p {lo}  5916.25p {hi}  6146.25p {hi}
+ 6166.25p {lo}  6396.25p {lo}  6416.25p {hi}
+ )
RE0P e0p_source e0p_in 50
VE0N e0n_source 0 PWL(
+ 0 {lo}  396.25p {lo}  416.25p {hi}  646.25p {hi}  666.25p {lo}  1396.25p {lo}
+ 1416.25p {hi}  1646.25p {hi}  1666.25p {lo}  1896.25p {lo}  1916.25p {hi}  2146.25p {hi}
+ 2166.25p {lo}  2396.25p {lo}  2416.25p {hi}  2646.25p {hi}  2666.25p {lo}  2896.25p {lo}
+ 2916.25p {hi}  3396.25p {hi}  3416.25p {lo}  3646.25p {lo}  3666.25p {hi}  3896.25p {hi}
+ 3916.25p {lo}  4146.25p {lo}  4166.25p {hi}  4396.25p {hi}  4416.25p {lo}  4646.25p {lo}
+ 4666.25p {hi}  4896.25p {hi}  4916.25p {lo}  5146.25p {lo}  5166.25p {hi}  5396.25p {hi}
+ 5416.25p {lo}  5646.25p {lo}  5666.25p {hi}  5896.25p {hi}  5916.25p {lo}  6146.25p {lo}
+ 6166.25p {hi}  6396.25p {hi}  6416.25p {lo}
+ )
RE0N e0n_source e0n_in 50
VD1P d1p_source 0 PWL(
+ 0 {lo}  677.50p {lo}  697.50p {hi}  927.50p {hi}  947.50p {lo}  1177.50p {lo}
+ 1197.50p {hi}  1427.50p {hi}  1447.50p {lo}  1677.50p {lo}  1697.50p {hi}  1927.50p {hi}
+ 1947.50p {lo}  2677.50p {lo}  2697.50p {hi}  3177.50p {hi}  3197.50p {lo}  3427.50p {lo}
+ 3447.50p {hi}  3677.50p {hi}  3697.50p {lo}  3927.50p {lo}  3947.50p {hi}  4177.50p {hi}
+ 4197.50p {lo}  4427.50p {lo}  4447.50p {hi}  4677.50p {hi}  4697.50p {lo}  4927.50p {lo}
+ 4947.50p {hi}  5177.50p {hi}  5197.50p {lo}  5427.50p {lo}  5447.50p {hi}  5677.50p {hi}
+ 5697.50p {lo}  5927.50p {lo}  5947.50p {hi}  6177.50p {hi}  6197.50p {lo}  6427.50p {lo}
+ 6447.50p {hi}
+ )
RD1P d1p_source d1p_in 50
VD1N d1n_source 0 PWL(
+ 0 {hi}  677.50p {hi}  697.50p {lo}  927.50p {lo}  947.50p {hi}  1177.50p {hi}
+ 1197.50p {lo}  1427.50p {lo}  1447.50p {hi}  1677.50p {hi}  1697.50p {lo}  1927.50p {lo}
+ 1947.50p {hi}  2677.50p {hi}  2697.50p {lo}  3177.50p {lo}  3197.50p {hi}  3427.50p {hi}
+ 3447.50p {lo}  3677.50p {lo}  3697.50p {hi}  3927.50p {hi}  3947.50p {lo}  4177.50p {lo}
+ 4197.50p {hi}  4427.50p {hi}  4447.50p {lo}  4677.50p {lo}  4697.50p {hi}  4927.50p {hi}
+ 4947.50p {lo}  5177.50p {lo}  5197.50p {hi}  5427.50p {hi}  5447.50p {lo}  5677.50p {lo}
+ 5697.50p {hi}  5927.50p {hi}  5947.50p {lo}  6177.50p {lo}  6197.50p {hi}  6427.50p {hi}
+ 6447.50p {lo}
+ )
RD1N d1n_source d1n_in 50
VE1P e1p_source 0 PWL(
+ 0 {lo}  458.75p {lo}  478.75p {hi}  708.75p {hi}  728.75p {lo}  958.75p {lo}
+ 978.75p {hi}  1208.75p {hi}  1228.75p {lo}  1958.75p {lo}  1978.75p {hi}  2208.75p {hi}
+ 2228.75p {lo}  3208.75p {lo}  3228.75p {hi}  3458.75p {hi}  3478.75p {lo}  3708.75p {lo}
+ 3728.75p {hi}  3958.75p {hi}  3978.75p {lo}  4208.75p {lo}  4228.75p {hi}  4458.75p {hi}
+ 4478.75p {lo}  4708.75p {lo}  4728.75p {hi}  4958.75p {hi}  4978.75p {lo}  5208.75p {lo}
+ 5228.75p {hi}  5458.75p {hi}  5478.75p {lo}  5708.75p {lo}  5728.75p {hi}  5958.75p {hi}
+ 5978.75p {lo}  6208.75p {lo}  6228.75p {hi}  6458.75p {hi}  6478.75p {lo}
+ )
RE1P e1p_source e1p_in 50
VE1N e1n_source 0 PWL(
+ 0 {hi}  458.75p {hi}  478.75p {lo}  708.75p {lo}  728.75p {hi}  958.75p {hi}
+ 978.75p {lo}  1208.75p {lo}  1228.75p {hi}  1958.75p {hi}  1978.75p {lo}  2208.75p {lo}
+ 2228.75p {hi}  3208.75p {hi}  3228.75p {lo}  3458.75p {lo}  3478.75p {hi}  3708.75p {hi}
+ 3728.75p {lo}  3958.75p {lo}  3978.75p {hi}  4208.75p {hi}  4228.75p {lo}  4458.75p {lo}
+ 4478.75p {hi}  4708.75p {hi}  4728.75p {lo}  4958.75p {lo}  4978.75p {hi}  5208.75p {hi}
+ 5228.75p {lo}  5458.75p {lo}  5478.75p {hi}  5708.75p {hi}  5728.75p {lo}  5958.75p {lo}
+ 5978.75p {hi}  6208.75p {hi}  6228.75p {lo}  6458.75p {lo}  6478.75p {hi}
+ )
RE1N e1n_source e1n_in 50
VD2P d2p_source 0 PWL(
+ 0 {hi}  1990.00p {hi}  2010.00p {lo}  2240.00p {lo}  2260.00p {hi}  2490.00p {hi}
+ 2510.00p {lo}  2990.00p {lo}  3010.00p {hi}  3240.00p {hi}  3260.00p {lo}  3490.00p {lo}
+ 3510.00p {hi}  3740.00p {hi}  3760.00p {lo}  3990.00p {lo}  4010.00p {hi}  4240.00p {hi}
+ 4260.00p {lo}  4490.00p {lo}  4510.00p {hi}  4740.00p {hi}  4760.00p {lo}  4990.00p {lo}
+ 5010.00p {hi}  5240.00p {hi}  5260.00p {lo}  5490.00p {lo}  5510.00p {hi}  5740.00p {hi}
+ 5760.00p {lo}  5990.00p {lo}  6010.00p {hi}  6240.00p {hi}  6260.00p {lo}  6490.00p {lo}
+ 6510.00p {hi}
+ )
RD2P d2p_source d2p_in 50
VD2N d2n_source 0 PWL(
+ 0 {lo}  1990.00p {lo}  2010.00p {hi}  2240.00p {hi}  2260.00p {lo}  2490.00p {lo}
+ 2510.00p {hi}  2990.00p {hi}  3010.00p {lo}  3240.00p {lo}  3260.00p {hi}  3490.00p {hi}
+ 3510.00p {lo}  3740.00p {lo}  3760.00p {hi}  3990.00p {hi}  4010.00p {lo}  4240.00p {lo}
+ 4260.00p {hi}  4490.00p {hi}  4510.00p {lo}  4740.00p {lo}  4760.00p {hi}  4990.00p {hi}
+ 5010.00p {lo}  5240.00p {lo}  5260.00p {hi}  5490.00p {hi}  5510.00p {lo}  5740.00p {lo}
+ 5760.00p {hi}  5990.00p {hi}  6010.00p {lo}  6240.00p {lo}  6260.00p {hi}  6490.00p {hi}
+ 6510.00p {lo}
+ )
RD2N d2n_source d2n_in 50
VE2P e2p_source 0 PWL(
+ 0 {hi}  521.25p {hi}  541.25p {lo}  771.25p {lo}  791.25p {hi}  1021.25p {hi}
+ 1041.25p {lo}  2271.25p {lo}  2291.25p {hi}  3271.25p {hi}  3291.25p {lo}
+ )
RE2P e2p_source e2p_in 50
VE2N e2n_source 0 PWL(
+ 0 {lo}  521.25p {lo}  541.25p {hi}  771.25p {hi}  791.25p {lo}  1021.25p {lo}
+ 1041.25p {hi}  2271.25p {hi}  2291.25p {lo}  3271.25p {lo}  3291.25p {hi}
+ )
RE2N e2n_source e2n_in 50
VD3P d3p_source 0 PWL(
+ 0 {lo}  802.50p {lo}  822.50p {hi}  2052.50p {hi}  2072.50p {lo}  2552.50p {lo}
+ 2572.50p {hi}  2802.50p {hi}  2822.50p {lo}  3552.50p {lo}  3572.50p {hi}  3802.50p {hi}
+ 3822.50p {lo}  4052.50p {lo}  4072.50p {hi}  4302.50p {hi}  4322.50p {lo}  4552.50p {lo}
+ 4572.50p {hi}  4802.50p {hi}  4822.50p {lo}  5052.50p {lo}  5072.50p {hi}  5302.50p {hi}
+ 5322.50p {lo}  5552.50p {lo}  5572.50p {hi}  5802.50p {hi}  5822.50p {lo}  6052.50p {lo}
+ 6072.50p {hi}  6302.50p {hi}  6322.50p {lo}  6552.50p {lo}  6572.50p {hi}
+ )
RD3P d3p_source d3p_in 50
VD3N d3n_source 0 PWL(
+ 0 {hi}  802.50p {hi}  822.50p {lo}  2052.50p {lo}  2072.50p {hi}  2552.50p {hi}
+ 2572.50p {lo}  2802.50p {lo}  2822.50p {hi}  3552.50p {hi}  3572.50p {lo}  3802.50p {lo}
+ 3822.50p {hi}  4052.50p {hi}  4072.50p {lo}  4302.50p {lo}  4322.50p {hi}  4552.50p {hi}
+ 4572.50p {lo}  4802.50p {lo}  4822.50p {hi}  5052.50p {hi}  5072.50p {lo}  5302.50p {lo}
+ 5322.50p {hi}  5552.50p {hi}  5572.50p {lo}  5802.50p {lo}  5822.50p {hi}  6052.50p {hi}
+ 6072.50p {lo}  6302.50p {lo}  6322.50p {hi}  6552.50p {hi}  6572.50p {lo}
+ )
RD3N d3n_source d3n_in 50
VE3P e3p_source 0 PWL(
+ 0 {lo}  583.75p {lo}  603.75p {hi}  833.75p {hi}  853.75p {lo}  1583.75p {lo}
+ 1603.75p {hi}  2333.75p {hi}  2353.75p {lo}  2583.75p {lo}  2603.75p {hi}  3083.75p {hi}
+ 3103.75p {lo}
+ )
RE3P e3p_source e3p_in 50
VE3N e3n_source 0 PWL(
+ 0 {hi}  583.75p {hi}  603.75p {lo}  833.75p {lo}  853.75p {hi}  1583.75p {hi}
+ 1603.75p {lo}  2333.75p {lo}  2353.75p {hi}  2583.75p {hi}  2603.75p {lo}  3083.75p {lo}
+ 3103.75p {hi}
+ )
RE3N e3n_source e3n_in 50
VKREALIGNP krealignp_source 0 PWL(
+ 0 {cklo}  302.50p {cklo}  322.50p {ckhi}  427.50p {ckhi}  447.50p {cklo}  552.50p {cklo}
+ 572.50p {ckhi}  677.50p {ckhi}  697.50p {cklo}  802.50p {cklo}  822.50p {ckhi}  927.50p {ckhi}
+ 947.50p {cklo}  1052.50p {cklo}  1072.50p {ckhi}  1177.50p {ckhi}  1197.50p {cklo}  1302.50p {cklo}
+ 1322.50p {ckhi}  1427.50p {ckhi}  1447.50p {cklo}  1552.50p {cklo}  1572.50p {ckhi}  1677.50p {ckhi}
+ 1697.50p {cklo}  1802.50p {cklo}  1822.50p {ckhi}  1927.50p {ckhi}  1947.50p {cklo}  2052.50p {cklo}
+ 2072.50p {ckhi}  2177.50p {ckhi}  2197.50p {cklo}  2302.50p {cklo}  2322.50p {ckhi}  2427.50p {ckhi}
+ 2447.50p {cklo}  2552.50p {cklo}  2572.50p {ckhi}  2677.50p {ckhi}  2697.50p {cklo}  2802.50p {cklo}
+ 2822.50p {ckhi}  2927.50p {ckhi}  2947.50p {cklo}  3052.50p {cklo}  3072.50p {ckhi}  3177.50p {ckhi}
+ 3197.50p {cklo}  3302.50p {cklo}  3322.50p {ckhi}  3427.50p {ckhi}  3447.50p {cklo}  3552.50p {cklo}
+ 3572.50p {ckhi}  3751.25p {ckhi}  3771.25p {cklo}  3802.50p {cklo}  3822.50p {ckhi}  3907.50p {ckhi}
+ 3927.50p {cklo}  4052.50p {cklo}  4072.50p {ckhi}  4240.00p {ckhi}  4260.00p {cklo}  4302.50p {cklo}
+ 4322.50p {ckhi}  4396.25p {ckhi}  4416.25p {cklo}  4552.50p {cklo}  4572.50p {ckhi}  4728.75p {ckhi}
+ 4748.75p {cklo}  4802.50p {cklo}  4822.50p {ckhi}  4885.00p {ckhi}  4905.00p {cklo}  5052.50p {cklo}
+ 5072.50p {ckhi}  5220.00p {ckhi}  5240.00p {cklo}  5302.50p {cklo}  5322.50p {ckhi}  5376.25p {ckhi}
+ 5396.25p {cklo}  5552.50p {cklo}  5572.50p {ckhi}  5708.75p {ckhi}  5728.75p {cklo}  5802.50p {cklo}
+ 5822.50p {ckhi}  5865.00p {ckhi}  5885.00p {cklo}  6052.50p {cklo}  6072.50p {ckhi}  6197.50p {ckhi}
+ 6217.50p {cklo}  6302.50p {cklo}  6322.50p {ckhi}  6353.75p {ckhi}  6373.75p {cklo}  6552.50p {cklo}
+ 6572.50p {ckhi}  6677.50p {ckhi}  6697.50p {cklo}  6802.50p {cklo}  6822.50p {ckhi}  6927.50p {ckhi}
+ 6947.50p {cklo}  7052.50p {cklo}  7072.50p {ckhi}  7177.50p {ckhi}  7197.50p {cklo}  7302.50p {cklo}
+ 7322.50p {ckhi}  7427.50p {ckhi}  7447.50p {cklo}
+ )
RKREALIGNP krealignp_source krealignp 50
VKREALIGNN krealignn_source 0 PWL(
+ 0 {ckhi}  302.50p {ckhi}  322.50p {cklo}  427.50p {cklo}  447.50p {ckhi}  552.50p {ckhi}
+ 572.50p {cklo}  677.50p {cklo}  697.50p {ckhi}  802.50p {ckhi}  822.50p {cklo}  927.50p {cklo}
+ 947.50p {ckhi}  1052.50p {ckhi}  1072.50p {cklo}  1177.50p {cklo}  1197.50p {ckhi}  1302.50p {ckhi}
+ 1322.50p {cklo}  1427.50p {cklo}  1447.50p {ckhi}  1552.50p {ckhi}  1572.50p {cklo}  1677.50p {cklo}
+ 1697.50p {ckhi}  1802.50p {ckhi}  1822.50p {cklo}  1927.50p {cklo}  1947.50p {ckhi}  2052.50p {ckhi}
+ 2072.50p {cklo}  2177.50p {cklo}  2197.50p {ckhi}  2302.50p {ckhi}  2322.50p {cklo}  2427.50p {cklo}
+ 2447.50p {ckhi}  2552.50p {ckhi}  2572.50p {cklo}  2677.50p {cklo}  2697.50p {ckhi}  2802.50p {ckhi}
+ 2822.50p {cklo}  2927.50p {cklo}  2947.50p {ckhi}  3052.50p {ckhi}  3072.50p {cklo}  3177.50p {cklo}
+ 3197.50p {ckhi}  3302.50p {ckhi}  3322.50p {cklo}  3427.50p {cklo}  3447.50p {ckhi}  3552.50p {ckhi}
+ 3572.50p {cklo}  3751.25p {cklo}  3771.25p {ckhi}  3802.50p {ckhi}  3822.50p {cklo}  3907.50p {cklo}
+ 3927.50p {ckhi}  4052.50p {ckhi}  4072.50p {cklo}  4240.00p {cklo}  4260.00p {ckhi}  4302.50p {ckhi}
+ 4322.50p {cklo}  4396.25p {cklo}  4416.25p {ckhi}  4552.50p {ckhi}  4572.50p {cklo}  4728.75p {cklo}
+ 4748.75p {ckhi}  4802.50p {ckhi}  4822.50p {cklo}  4885.00p {cklo}  4905.00p {ckhi}  5052.50p {ckhi}
+ 5072.50p {cklo}  5220.00p {cklo}  5240.00p {ckhi}  5302.50p {ckhi}  5322.50p {cklo}  5376.25p {cklo}
+ 5396.25p {ckhi}  5552.50p {ckhi}  5572.50p {cklo}  5708.75p {cklo}  5728.75p {ckhi}  5802.50p {ckhi}
+ 5822.50p {cklo}  5865.00p {cklo}  5885.00p {ckhi}  6052.50p {ckhi}  6072.50p {cklo}  6197.50p {cklo}
+ 6217.50p {ckhi}  6302.50p {ckhi}  6322.50p {cklo}  6353.75p {cklo}  6373.75p {ckhi}  6552.50p {ckhi}
+ 6572.50p {cklo}  6677.50p {cklo}  6697.50p {ckhi}  6802.50p {ckhi}  6822.50p {cklo}  6927.50p {cklo}
+ 6947.50p {ckhi}  7052.50p {ckhi}  7072.50p {cklo}  7177.50p {cklo}  7197.50p {ckhi}  7302.50p {ckhi}
+ 7322.50p {cklo}  7427.50p {cklo}  7447.50p {ckhi}
+ )
RKREALIGNN krealignn_source krealignn 50
VKCOMPAREP kcomparep_source 0 PWL(
+ 0 {cklo}  333.75p {cklo}  353.75p {ckhi}  458.75p {ckhi}  478.75p {cklo}  583.75p {cklo}
+ 603.75p {ckhi}  708.75p {ckhi}  728.75p {cklo}  833.75p {cklo}  853.75p {ckhi}  958.75p {ckhi}
+ 978.75p {cklo}  1083.75p {cklo}  1103.75p {ckhi}  1208.75p {ckhi}  1228.75p {cklo}  1333.75p {cklo}
+ 1353.75p {ckhi}  1458.75p {ckhi}  1478.75p {cklo}  1583.75p {cklo}  1603.75p {ckhi}  1708.75p {ckhi}
+ 1728.75p {cklo}  1833.75p {cklo}  1853.75p {ckhi}  1958.75p {ckhi}  1978.75p {cklo}  2083.75p {cklo}
+ 2103.75p {ckhi}  2208.75p {ckhi}  2228.75p {cklo}  2333.75p {cklo}  2353.75p {ckhi}  2458.75p {ckhi}
+ 2478.75p {cklo}  2583.75p {cklo}  2603.75p {ckhi}  2708.75p {ckhi}  2728.75p {cklo}  2833.75p {cklo}
+ 2853.75p {ckhi}  2958.75p {ckhi}  2978.75p {cklo}  3083.75p {cklo}  3103.75p {ckhi}  3208.75p {ckhi}
+ 3228.75p {cklo}  3333.75p {cklo}  3353.75p {ckhi}  3458.75p {ckhi}  3478.75p {cklo}  3583.75p {cklo}
+ 3603.75p {ckhi}  3708.75p {ckhi}  3728.75p {cklo}  3813.75p {cklo}  3833.75p {ckhi}  3958.75p {ckhi}
+ 3978.75p {cklo}  4103.75p {cklo}  4123.75p {ckhi}  4208.75p {ckhi}  4228.75p {cklo}  4302.50p {cklo}
+ 4322.50p {ckhi}  4458.75p {ckhi}  4478.75p {cklo}  4615.00p {cklo}  4635.00p {ckhi}  4708.75p {ckhi}
+ 4728.75p {cklo}  4791.25p {cklo}  4811.25p {ckhi}  4958.75p {ckhi}  4978.75p {cklo}  5126.25p {cklo}
+ 5146.25p {ckhi}  5208.75p {ckhi}  5228.75p {cklo}  5282.50p {cklo}  5302.50p {ckhi}  5458.75p {ckhi}
+ 5478.75p {cklo}  5635.00p {cklo}  5655.00p {ckhi}  5708.75p {ckhi}  5728.75p {cklo}  5771.25p {cklo}
+ 5791.25p {ckhi}  5958.75p {ckhi}  5978.75p {cklo}  6146.25p {cklo}  6166.25p {ckhi}  6208.75p {ckhi}
+ 6228.75p {cklo}  6260.00p {cklo}  6280.00p {ckhi}  6458.75p {ckhi}  6478.75p {cklo}  6657.50p {cklo}
+ 6677.50p {ckhi}  6708.75p {ckhi}  6728.75p {cklo}  6833.75p {cklo}  6853.75p {ckhi}  6958.75p {ckhi}
+ 6978.75p {cklo}  7083.75p {cklo}  7103.75p {ckhi}  7208.75p {ckhi}  7228.75p {cklo}  7333.75p {cklo}
+ 7353.75p {ckhi}  7458.75p {ckhi}  7478.75p {cklo}
+ )
RKCOMPAREP kcomparep_source kcomparep 50
VKCOMPAREN kcomparen_source 0 PWL(
+ 0 {ckhi}  333.75p {ckhi}  353.75p {cklo}  458.75p {cklo}  478.75p {ckhi}  583.75p {ckhi}
+ 603.75p {cklo}  708.75p {cklo}  728.75p {ckhi}  833.75p {ckhi}  853.75p {cklo}  958.75p {cklo}
+ 978.75p {ckhi}  1083.75p {ckhi}  1103.75p {cklo}  1208.75p {cklo}  1228.75p {ckhi}  1333.75p {ckhi}
+ 1353.75p {cklo}  1458.75p {cklo}  1478.75p {ckhi}  1583.75p {ckhi}  1603.75p {cklo}  1708.75p {cklo}
+ 1728.75p {ckhi}  1833.75p {ckhi}  1853.75p {cklo}  1958.75p {cklo}  1978.75p {ckhi}  2083.75p {ckhi}
+ 2103.75p {cklo}  2208.75p {cklo}  2228.75p {ckhi}  2333.75p {ckhi}  2353.75p {cklo}  2458.75p {cklo}
+ 2478.75p {ckhi}  2583.75p {ckhi}  2603.75p {cklo}  2708.75p {cklo}  2728.75p {ckhi}  2833.75p {ckhi}
+ 2853.75p {cklo}  2958.75p {cklo}  2978.75p {ckhi}  3083.75p {ckhi}  3103.75p {cklo}  3208.75p {cklo}
+ 3228.75p {ckhi}  3333.75p {ckhi}  3353.75p {cklo}  3458.75p {cklo}  3478.75p {ckhi}  3583.75p {ckhi}
+ 3603.75p {cklo}  3708.75p {cklo}  3728.75p {ckhi}  3813.75p {ckhi}  3833.75p {cklo}  3958.75p {cklo}
+ 3978.75p {ckhi}  4103.75p {ckhi}  4123.75p {cklo}  4208.75p {cklo}  4228.75p {ckhi}  4302.50p {ckhi}
+ 4322.50p {cklo}  4458.75p {cklo}  4478.75p {ckhi}  4615.00p {ckhi}  4635.00p {cklo}  4708.75p {cklo}
+ 4728.75p {ckhi}  4791.25p {ckhi}  4811.25p {cklo}  4958.75p {cklo}  4978.75p {ckhi}  5126.25p {ckhi}
+ 5146.25p {cklo}  5208.75p {cklo}  5228.75p {ckhi}  5282.50p {ckhi}  5302.50p {cklo}  5458.75p {cklo}
+ 5478.75p {ckhi}  5635.00p {ckhi}  5655.00p {cklo}  5708.75p {cklo}  5728.75p {ckhi}  5771.25p {ckhi}
+ 5791.25p {cklo}  5958.75p {cklo}  5978.75p {ckhi}  6146.25p {ckhi}  6166.25p {cklo}  6208.75p {cklo}
+ 6228.75p {ckhi}  6260.00p {ckhi}  6280.00p {cklo}  6458.75p {cklo}  6478.75p {ckhi}  6657.50p {ckhi}
+ 6677.50p {cklo}  6708.75p {cklo}  6728.75p {ckhi}  6833.75p {ckhi}  6853.75p {cklo}  6958.75p {cklo}
+ 6978.75p {ckhi}  7083.75p {ckhi}  7103.75p {cklo}  7208.75p {cklo}  7228.75p {ckhi}  7333.75p {ckhi}
+ 7353.75p {cklo}  7458.75p {cklo}  7478.75p {ckhi}
+ )
RKCOMPAREN kcomparen_source kcomparen 50
VKCALLP kcallp_source 0 PWL(
+ 0 {cklo}  333.75p {cklo}  353.75p {ckhi}  458.75p {ckhi}  478.75p {cklo}  583.75p {cklo}
+ 603.75p {ckhi}  708.75p {ckhi}  728.75p {cklo}  833.75p {cklo}  853.75p {ckhi}  958.75p {ckhi}
+ 978.75p {cklo}  1083.75p {cklo}  1103.75p {ckhi}  1208.75p {ckhi}  1228.75p {cklo}  1333.75p {cklo}
+ 1353.75p {ckhi}  1458.75p {ckhi}  1478.75p {cklo}  1583.75p {cklo}  1603.75p {ckhi}  1708.75p {ckhi}
+ 1728.75p {cklo}  1833.75p {cklo}  1853.75p {ckhi}  1958.75p {ckhi}  1978.75p {cklo}  2083.75p {cklo}
+ 2103.75p {ckhi}  2208.75p {ckhi}  2228.75p {cklo}  2333.75p {cklo}  2353.75p {ckhi}  2458.75p {ckhi}
+ 2478.75p {cklo}  2583.75p {cklo}  2603.75p {ckhi}  2708.75p {ckhi}  2728.75p {cklo}  2833.75p {cklo}
+ 2853.75p {ckhi}  2958.75p {ckhi}  2978.75p {cklo}  3083.75p {cklo}  3103.75p {ckhi}  3208.75p {ckhi}
+ 3228.75p {cklo}  3333.75p {cklo}  3353.75p {ckhi}  3458.75p {ckhi}  3478.75p {cklo}  3583.75p {cklo}
+ 3603.75p {ckhi}  3708.75p {ckhi}  3728.75p {cklo}  3833.75p {cklo}  3853.75p {ckhi}  3938.75p {ckhi}
+ 3958.75p {cklo}  4083.75p {cklo}  4103.75p {ckhi}  4282.50p {ckhi}  4302.50p {cklo}  4333.75p {cklo}
+ 4353.75p {ckhi}  4427.50p {ckhi}  4447.50p {cklo}  4583.75p {cklo}  4603.75p {ckhi}  4771.25p {ckhi}
+ 4791.25p {cklo}  4833.75p {cklo}  4853.75p {ckhi}  4916.25p {ckhi}  4936.25p {cklo}  5083.75p {cklo}
+ 5103.75p {ckhi}  5260.00p {ckhi}  5280.00p {cklo}  5333.75p {cklo}  5353.75p {ckhi}  5407.50p {ckhi}
+ 5427.50p {cklo}  5583.75p {cklo}  5603.75p {ckhi}  5751.25p {ckhi}  5771.25p {cklo}  5833.75p {cklo}
+ 5853.75p {ckhi}  5896.25p {ckhi}  5916.25p {cklo}  6083.75p {cklo}  6103.75p {ckhi}  6240.00p {ckhi}
+ 6260.00p {cklo}  6333.75p {cklo}  6353.75p {ckhi}  6385.00p {ckhi}  6405.00p {cklo}  6583.75p {cklo}
+ 6603.75p {ckhi}  6728.75p {ckhi}  6748.75p {cklo}  6833.75p {cklo}  6853.75p {ckhi}  6958.75p {ckhi}
+ 6978.75p {cklo}  7083.75p {cklo}  7103.75p {ckhi}  7208.75p {ckhi}  7228.75p {cklo}  7333.75p {cklo}
+ 7353.75p {ckhi}  7458.75p {ckhi}  7478.75p {cklo}
+ )
RKCALLP kcallp_source kcallp 50
VKCALLN kcalln_source 0 PWL(
+ 0 {ckhi}  333.75p {ckhi}  353.75p {cklo}  458.75p {cklo}  478.75p {ckhi}  583.75p {ckhi}
+ 603.75p {cklo}  708.75p {cklo}  728.75p {ckhi}  833.75p {ckhi}  853.75p {cklo}  958.75p {cklo}
+ 978.75p {ckhi}  1083.75p {ckhi}  1103.75p {cklo}  1208.75p {cklo}  1228.75p {ckhi}  1333.75p {ckhi}
+ 1353.75p {cklo}  1458.75p {cklo}  1478.75p {ckhi}  1583.75p {ckhi}  1603.75p {cklo}  1708.75p {cklo}
+ 1728.75p {ckhi}  1833.75p {ckhi}  1853.75p {cklo}  1958.75p {cklo}  1978.75p {ckhi}  2083.75p {ckhi}
+ 2103.75p {cklo}  2208.75p {cklo}  2228.75p {ckhi}  2333.75p {ckhi}  2353.75p {cklo}  2458.75p {cklo}
+ 2478.75p {ckhi}  2583.75p {ckhi}  2603.75p {cklo}  2708.75p {cklo}  2728.75p {ckhi}  2833.75p {ckhi}
+ 2853.75p {cklo}  2958.75p {cklo}  2978.75p {ckhi}  3083.75p {ckhi}  3103.75p {cklo}  3208.75p {cklo}
+ 3228.75p {ckhi}  3333.75p {ckhi}  3353.75p {cklo}  3458.75p {cklo}  3478.75p {ckhi}  3583.75p {ckhi}
+ 3603.75p {cklo}  3708.75p {cklo}  3728.75p {ckhi}  3833.75p {ckhi}  3853.75p {cklo}  3938.75p {cklo}
+ 3958.75p {ckhi}  4083.75p {ckhi}  4103.75p {cklo}  4282.50p {cklo}  4302.50p {ckhi}  4333.75p {ckhi}
+ 4353.75p {cklo}  4427.50p {cklo}  4447.50p {ckhi}  4583.75p {ckhi}  4603.75p {cklo}  4771.25p {cklo}
+ 4791.25p {ckhi}  4833.75p {ckhi}  4853.75p {cklo}  4916.25p {cklo}  4936.25p {ckhi}  5083.75p {ckhi}
+ 5103.75p {cklo}  5260.00p {cklo}  5280.00p {ckhi}  5333.75p {ckhi}  5353.75p {cklo}  5407.50p {cklo}
+ 5427.50p {ckhi}  5583.75p {ckhi}  5603.75p {cklo}  5751.25p {cklo}  5771.25p {ckhi}  5833.75p {ckhi}
+ 5853.75p {cklo}  5896.25p {cklo}  5916.25p {ckhi}  6083.75p {ckhi}  6103.75p {cklo}  6240.00p {cklo}
+ 6260.00p {ckhi}  6333.75p {ckhi}  6353.75p {cklo}  6385.00p {cklo}  6405.00p {ckhi}  6583.75p {ckhi}
+ 6603.75p {cklo}  6728.75p {cklo}  6748.75p {ckhi}  6833.75p {ckhi}  6853.75p {cklo}  6958.75p {cklo}
+ 6978.75p {ckhi}  7083.75p {ckhi}  7103.75p {cklo}  7208.75p {cklo}  7228.75p {ckhi}  7333.75p {ckhi}
+ 7353.75p {cklo}  7458.75p {cklo}  7478.75p {ckhi}
+ )
RKCALLN kcalln_source kcalln 50
* end of the written sources
.csparam stop_time={stop}

* samplers with the sampler bank's wire loads, trims at code 0
* S0, D0 on pair 0
XI0P d0p_in 0 cparasitic c=5f           ; 25 um branch
XI0N d0n_in 0 cparasitic c=5f           ; 25 um branch
XCI0P ck0p 0 cparasitic c=10f           ; 50 um to the buffer
XCI0N ck0n 0 cparasitic c=10f           ; 50 um
XB0 ck0p ck0n c0p c0n vbh vgn vcc vdd 0 clk_buf
XCC0P c0p 0 cparasitic c=20f            ; 100 um to master and slave
XCC0N c0n 0 cparasitic c=20f            ; 100 um
XM0 d0p_in d0n_in c0p c0n m0p m0n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM0P m0p 0 cparasitic c=4f             ; 20 um
XCM0N m0n 0 cparasitic c=4f             ; 20 um
XS0 m0p m0n c0p c0n d0p d0n vbh vgn vcc vdd 0 samp_slave

* S1, E0 on pair 1
XI1P e0p_in 0 cparasitic c=5f           ; 25 um branch
XI1N e0n_in 0 cparasitic c=5f           ; 25 um branch
XCI1P ck1p 0 cparasitic c=10f           ; 50 um to the buffer
XCI1N ck1n 0 cparasitic c=10f           ; 50 um
XB1 ck1p ck1n c1p c1n vbh vgn vcc vdd 0 clk_buf
XCC1P c1p 0 cparasitic c=20f            ; 100 um to master and slave
XCC1N c1n 0 cparasitic c=20f            ; 100 um
XM1 e0p_in e0n_in c1p c1n m1p m1n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM1P m1p 0 cparasitic c=4f             ; 20 um
XCM1N m1n 0 cparasitic c=4f             ; 20 um
XS1 m1p m1n c1p c1n e0p e0n vbh vgn vcc vdd 0 samp_slave

* S2, D1 on pair 2
XI2P d1p_in 0 cparasitic c=5f           ; 25 um branch
XI2N d1n_in 0 cparasitic c=5f           ; 25 um branch
XCI2P ck2p 0 cparasitic c=10f           ; 50 um to the buffer
XCI2N ck2n 0 cparasitic c=10f           ; 50 um
XB2 ck2p ck2n c2p c2n vbh vgn vcc vdd 0 clk_buf
XCC2P c2p 0 cparasitic c=20f            ; 100 um to master and slave
XCC2N c2n 0 cparasitic c=20f            ; 100 um
XM2 d1p_in d1n_in c2p c2n m2p m2n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM2P m2p 0 cparasitic c=4f             ; 20 um
XCM2N m2n 0 cparasitic c=4f             ; 20 um
XS2 m2p m2n c2p c2n d1p d1n vbh vgn vcc vdd 0 samp_slave

* S3, E1 on pair 3
XI3P e1p_in 0 cparasitic c=5f           ; 25 um branch
XI3N e1n_in 0 cparasitic c=5f           ; 25 um branch
XCI3P ck3p 0 cparasitic c=10f           ; 50 um to the buffer
XCI3N ck3n 0 cparasitic c=10f           ; 50 um
XB3 ck3p ck3n c3p c3n vbh vgn vcc vdd 0 clk_buf
XCC3P c3p 0 cparasitic c=20f            ; 100 um to master and slave
XCC3N c3n 0 cparasitic c=20f            ; 100 um
XM3 e1p_in e1n_in c3p c3n m3p m3n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM3P m3p 0 cparasitic c=4f             ; 20 um
XCM3N m3n 0 cparasitic c=4f             ; 20 um
XS3 m3p m3n c3p c3n e1p e1n vbh vgn vcc vdd 0 samp_slave

* S4, D2 on pair 0 inverted
XI4P d2p_in 0 cparasitic c=5f           ; 25 um branch
XI4N d2n_in 0 cparasitic c=5f           ; 25 um branch
XCI4P ck0n 0 cparasitic c=10f           ; 50 um to the buffer
XCI4N ck0p 0 cparasitic c=10f           ; 50 um
XB4 ck0n ck0p c4p c4n vbh vgn vcc vdd 0 clk_buf
XCC4P c4p 0 cparasitic c=20f            ; 100 um to master and slave
XCC4N c4n 0 cparasitic c=20f            ; 100 um
XM4 d2p_in d2n_in c4p c4n m4p m4n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM4P m4p 0 cparasitic c=4f             ; 20 um
XCM4N m4n 0 cparasitic c=4f             ; 20 um
XS4 m4p m4n c4p c4n d2p d2n vbh vgn vcc vdd 0 samp_slave

* S5, E2 on pair 1 inverted
XI5P e2p_in 0 cparasitic c=5f           ; 25 um branch
XI5N e2n_in 0 cparasitic c=5f           ; 25 um branch
XCI5P ck1n 0 cparasitic c=10f           ; 50 um to the buffer
XCI5N ck1p 0 cparasitic c=10f           ; 50 um
XB5 ck1n ck1p c5p c5n vbh vgn vcc vdd 0 clk_buf
XCC5P c5p 0 cparasitic c=20f            ; 100 um to master and slave
XCC5N c5n 0 cparasitic c=20f            ; 100 um
XM5 e2p_in e2n_in c5p c5n m5p m5n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM5P m5p 0 cparasitic c=4f             ; 20 um
XCM5N m5n 0 cparasitic c=4f             ; 20 um
XS5 m5p m5n c5p c5n e2p e2n vbh vgn vcc vdd 0 samp_slave

* S6, D3 on pair 2 inverted
XI6P d3p_in 0 cparasitic c=5f           ; 25 um branch
XI6N d3n_in 0 cparasitic c=5f           ; 25 um branch
XCI6P ck2n 0 cparasitic c=10f           ; 50 um to the buffer
XCI6N ck2p 0 cparasitic c=10f           ; 50 um
XB6 ck2n ck2p c6p c6n vbh vgn vcc vdd 0 clk_buf
XCC6P c6p 0 cparasitic c=20f            ; 100 um to master and slave
XCC6N c6n 0 cparasitic c=20f            ; 100 um
XM6 d3p_in d3n_in c6p c6n m6p m6n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM6P m6p 0 cparasitic c=4f             ; 20 um
XCM6N m6n 0 cparasitic c=4f             ; 20 um
XS6 m6p m6n c6p c6n d3p d3n vbh vgn vcc vdd 0 samp_slave

* S7, E3 on pair 3 inverted
XI7P e3p_in 0 cparasitic c=5f           ; 25 um branch
XI7N e3n_in 0 cparasitic c=5f           ; 25 um branch
XCI7P ck3n 0 cparasitic c=10f           ; 50 um to the buffer
XCI7N ck3p 0 cparasitic c=10f           ; 50 um
XB7 ck3n ck3p c7p c7n vbh vgn vcc vdd 0 clk_buf
XCC7P c7p 0 cparasitic c=20f            ; 100 um to master and slave
XCC7N c7n 0 cparasitic c=20f            ; 100 um
XM7 e3p_in e3n_in c7p c7n m7p m7n 0 0 0 0 0 vbh vgn vcc vdd 0 samp_master
XCM7P m7p 0 cparasitic c=4f             ; 20 um
XCM7N m7n 0 cparasitic c=4f             ; 20 um
XS7 m7p m7n c7p c7n e3p e3n vbh vgn vcc vdd 0 samp_slave

* capture clocks
* The comparators and the call latch share the pair 3 buffer in rx_cml. Here each has
* a buffer of its own, loaded to the same total, so that one can move against the other.
XBR krealignp krealignn rckp rckn vbh vgn vcc vdd 0 clk_buf
XBC kcomparep kcomparen cckp cckn vbh vgn vcc vdd 0 clk_buf
XBL kcallp kcalln lckp lckn vbh vgn vcc vdd 0 clk_buf
XDCP cckp 0 cparasitic c=68f           ; the call latch, its 30 um and the rx_cml dummy
XDCN cckn 0 cparasitic c=68f
XDLP lckp 0 cparasitic c=80f           ; two comparators, their 50 um and the rx_cml dummy
XDLN lckn 0 cparasitic c=80f

* block under test
X1 d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n rckp rckn cckp cckn lckp lckn
+ r0p r0n r1p r1n callp calln vbh vgn vcc_block vdd_block 0 phase_decision

* next stages, 1:2 demuxes held in one clock state
* The clock is held low. Held high, the operating point found no solution at tt.
VHP hp 0 {vdd-1.1}
VHN hn 0 {vdd-0.85}
XL0 r0p r0n hp hn l00p l00n l01p l01n vbh vgn vcc vdd 0 cml_demux2
XL1 r1p r1n hp hn l10p l10n l11p l11n vbh vgn vcc vdd 0 cml_demux2
XL2 d2p d2n hp hn l20p l20n l21p l21n vbh vgn vcc vdd 0 cml_demux2
XL3 d3p d3n hp hn l30p l30n l31p l31n vbh vgn vcc vdd 0 cml_demux2
XL4 callp calln hp hn l40p l40n l41p l41n vbh vgn vcc vdd 0 cml_demux2

.control
set noaskquit
let vce_peak_v = 0
let lv_peak_v = 0

* one transient, read by benches/phase_check.py
echo "step: transient"
tran 1p $&stop_time 0 4p
let iphase_ma = 1e3 * (mean(i(vblock)) + mean(i(vblock_lv)))
.endc

.include stress/phase.cmd

.control
* table for the check
let d0 = v(d0p) - v(d0n)
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let d3 = v(d3p) - v(d3n)
let e0 = v(e0p) - v(e0n)
let e1 = v(e1p) - v(e1n)
let e2 = v(e2p) - v(e2n)
let e3 = v(e3p) - v(e3n)
let r0 = v(r0p) - v(r0n)
let r1 = v(r1p) - v(r1n)
let s0 = v(x1.s0p) - v(x1.s0n)
let s1 = v(x1.s1p) - v(x1.s1n)
let vote = v(x1.votep) - v(x1.voten)
let quiet = v(x1.quietp) - v(x1.quietn)
let call = v(callp) - v(calln)
let realign_clock = v(rckp) - v(rckn)
let compare_clock = v(cckp) - v(cckn)
let call_clock = v(lckp) - v(lckn)
let c0 = v(c0p) - v(c0n)
let c1 = v(c1p) - v(c1n)
let c2 = v(c2p) - v(c2n)
let c3 = v(c3p) - v(c3n)
let c4 = v(c4p) - v(c4n)
let c5 = v(c5p) - v(c5n)
let c6 = v(c6p) - v(c6n)
let c7 = v(c7p) - v(c7n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phase.tsv d0 d1 d2 d3 e0 e1 e2 e3 r0 r1 s0 s1 vote quiet call realign_clock compare_clock call_clock c0 c1 c2 c3 c4 c5 c6 c7
echo "iphase_ma = $&iphase_ma"
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
