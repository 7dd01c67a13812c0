* Phase decision testbench
.include ../analog/phase_decision.sp

.param hi={vdd} lo={vdd-0.25}
.param t0=150p tbuf=20p tcq=25p
.param shift_realign=0 shift_direct=0 shift_late=0
.param split=0 skew_compare=0 skew_toggle=0
.param margins=1
.csparam margins={margins}
.csparam t0={t0} tcq={tcq}
* A 1 Gohm shunt on every node lets the operating point converge and adds
* only nanoamps.
.option rshunt=1e9

* supplies and bias
VCC vcc 0 {vdd}
VDD vdd 0 {vdd_lv}
VBLOCK vcc vcc_block 0
VBLOCK_LV vdd vdd_block 0
IREF vcc iref 100u
XBIAS iref vbh vgn vcm vcc 0 bias

* pair 3
VK3P k3p_source 0 PULSE({vdd-0.3} {vdd} {t0+93.75p-10p} 20p 20p 105p 250p)
VK3N k3n_source 0 PULSE({vdd} {vdd-0.3} {t0+93.75p-10p} 20p 20p 105p 250p)
RK3P k3p_source k3p 50
RK3N k3n_source k3n 50

* sampler outputs
* Groups 0 to 7 are the short pattern of the margin searches. The groups after
* them give every decoder an early, a late and a quiet case, votes from +4 to -4,
* groups without transitions after up and after down calls, and holds inside the
* window after both calls.
* begin of the sources written by benches/phase_stimulus.py
VD0P d0p_source 0 PWL(
+ 0 {hi}  490p {hi}  510p {lo}  740p {lo}  760p {hi}  1240p {hi}
+ 1260p {lo}  1490p {lo}  1510p {hi}  1740p {hi}  1760p {lo}  1990p {lo}
+ 2010p {hi}  4240p {hi}  4260p {lo}  4990p {lo}  5010p {hi}  5240p {hi}
+ 5260p {lo}  5490p {lo}  5510p {hi}  5740p {hi}  5760p {lo}  5990p {lo}
+ 6010p {hi}  6240p {hi}  6260p {lo}  6490p {lo}  6510p {hi}  6740p {hi}
+ 6760p {lo}  6990p {lo}  7010p {hi}  7240p {hi}  7260p {lo}  8740p {lo}
+ 8760p {hi}  10490p {hi}  10510p {lo}  11990p {lo}  12010p {hi}
+ ) td={t0+tbuf+tcq+shift_realign+shift_late}
RD0P d0p_source d0p 50
VD0N d0n_source 0 PWL(
+ 0 {lo}  490p {lo}  510p {hi}  740p {hi}  760p {lo}  1240p {lo}
+ 1260p {hi}  1490p {hi}  1510p {lo}  1740p {lo}  1760p {hi}  1990p {hi}
+ 2010p {lo}  4240p {lo}  4260p {hi}  4990p {hi}  5010p {lo}  5240p {lo}
+ 5260p {hi}  5490p {hi}  5510p {lo}  5740p {lo}  5760p {hi}  5990p {hi}
+ 6010p {lo}  6240p {lo}  6260p {hi}  6490p {hi}  6510p {lo}  6740p {lo}
+ 6760p {hi}  6990p {hi}  7010p {lo}  7240p {lo}  7260p {hi}  8740p {hi}
+ 8760p {lo}  10490p {lo}  10510p {hi}  11990p {hi}  12010p {lo}
+ ) td={t0+tbuf+tcq+shift_realign+shift_late}
RD0N d0n_source d0n 50

VE0P e0p_source 0 PWL(
+ 0 {hi}  271.25p {hi}  291.25p {lo}  771.25p {lo}  791.25p {hi}  1521.25p {hi}
+ 1541.25p {lo}  1771.25p {lo}  1791.25p {hi}  2271.25p {hi}  2291.25p {lo}  2771.25p {lo}
+ 2791.25p {hi}  3521.25p {hi}  3541.25p {lo}  4021.25p {lo}  4041.25p {hi}  4521.25p {hi}
+ 4541.25p {lo}  5021.25p {lo}  5041.25p {hi}  6021.25p {hi}  6041.25p {lo}  6271.25p {lo}
+ 6291.25p {hi}  6521.25p {hi}  6541.25p {lo}  7521.25p {lo}  7541.25p {hi}  8021.25p {hi}
+ 8041.25p {lo}  8271.25p {lo}  8291.25p {hi}  8521.25p {hi}  8541.25p {lo}  8771.25p {lo}
+ 8791.25p {hi}  9271.25p {hi}  9291.25p {lo}  9521.25p {lo}  9541.25p {hi}  10021.2p {hi}
+ 10041.2p {lo}  10521.2p {lo}  10541.2p {hi}  11271.2p {hi}  11291.2p {lo}  11771.2p {lo}
+ 11791.2p {hi}
+ ) td={t0+tbuf+tcq+shift_realign}
RE0P e0p_source e0p 50
VE0N e0n_source 0 PWL(
+ 0 {lo}  271.25p {lo}  291.25p {hi}  771.25p {hi}  791.25p {lo}  1521.25p {lo}
+ 1541.25p {hi}  1771.25p {hi}  1791.25p {lo}  2271.25p {lo}  2291.25p {hi}  2771.25p {hi}
+ 2791.25p {lo}  3521.25p {lo}  3541.25p {hi}  4021.25p {hi}  4041.25p {lo}  4521.25p {lo}
+ 4541.25p {hi}  5021.25p {hi}  5041.25p {lo}  6021.25p {lo}  6041.25p {hi}  6271.25p {hi}
+ 6291.25p {lo}  6521.25p {lo}  6541.25p {hi}  7521.25p {hi}  7541.25p {lo}  8021.25p {lo}
+ 8041.25p {hi}  8271.25p {hi}  8291.25p {lo}  8521.25p {lo}  8541.25p {hi}  8771.25p {hi}
+ 8791.25p {lo}  9271.25p {lo}  9291.25p {hi}  9521.25p {hi}  9541.25p {lo}  10021.2p {lo}
+ 10041.2p {hi}  10521.2p {hi}  10541.2p {lo}  11271.2p {lo}  11291.2p {hi}  11771.2p {hi}
+ 11791.2p {lo}
+ ) td={t0+tbuf+tcq+shift_realign}
RE0N e0n_source e0n 50

VD1P d1p_source 0 PWL(
+ 0 {lo}  552.5p {lo}  572.5p {hi}  1052.5p {hi}  1072.5p {lo}  2552.5p {lo}
+ 2572.5p {hi}  3052.5p {hi}  3072.5p {lo}  3552.5p {lo}  3572.5p {hi}  3802.5p {hi}
+ 3822.5p {lo}  4302.5p {lo}  4322.5p {hi}  5302.5p {hi}  5322.5p {lo}  5552.5p {lo}
+ 5572.5p {hi}  5802.5p {hi}  5822.5p {lo}  6552.5p {lo}  6572.5p {hi}  7052.5p {hi}
+ 7072.5p {lo}  7302.5p {lo}  7322.5p {hi}  7802.5p {hi}  7822.5p {lo}  8052.5p {lo}
+ 8072.5p {hi}  9302.5p {hi}  9322.5p {lo}  11552.5p {lo}  11572.5p {hi}
+ ) td={t0+tbuf+tcq+shift_realign}
RD1P d1p_source d1p 50
VD1N d1n_source 0 PWL(
+ 0 {hi}  552.5p {hi}  572.5p {lo}  1052.5p {lo}  1072.5p {hi}  2552.5p {hi}
+ 2572.5p {lo}  3052.5p {lo}  3072.5p {hi}  3552.5p {hi}  3572.5p {lo}  3802.5p {lo}
+ 3822.5p {hi}  4302.5p {hi}  4322.5p {lo}  5302.5p {lo}  5322.5p {hi}  5552.5p {hi}
+ 5572.5p {lo}  5802.5p {lo}  5822.5p {hi}  6552.5p {hi}  6572.5p {lo}  7052.5p {lo}
+ 7072.5p {hi}  7302.5p {hi}  7322.5p {lo}  7802.5p {lo}  7822.5p {hi}  8052.5p {hi}
+ 8072.5p {lo}  9302.5p {lo}  9322.5p {hi}  11552.5p {hi}  11572.5p {lo}
+ ) td={t0+tbuf+tcq+shift_realign}
RD1N d1n_source d1n 50

VE1P e1p_source 0 PWL(
+ 0 {lo}  333.75p {lo}  353.75p {hi}  583.75p {hi}  603.75p {lo}  833.75p {lo}
+ 853.75p {hi}  1083.75p {hi}  1103.75p {lo}  1333.75p {lo}  1353.75p {hi}  1583.75p {hi}
+ 1603.75p {lo}  2333.75p {lo}  2353.75p {hi}  2583.75p {hi}  2603.75p {lo}  3333.75p {lo}
+ 3353.75p {hi}  3583.75p {hi}  3603.75p {lo}  4583.75p {lo}  4603.75p {hi}  4833.75p {hi}
+ 4853.75p {lo}  5583.75p {lo}  5603.75p {hi}  5833.75p {hi}  5853.75p {lo}  6083.75p {lo}
+ 6103.75p {hi}  6333.75p {hi}  6353.75p {lo}  6583.75p {lo}  6603.75p {hi}  7583.75p {hi}
+ 7603.75p {lo}  7833.75p {lo}  7853.75p {hi}  8083.75p {hi}  8103.75p {lo}  8583.75p {lo}
+ 8603.75p {hi}  9083.75p {hi}  9103.75p {lo}  9833.75p {lo}  9853.75p {hi}  10083.8p {hi}
+ 10103.8p {lo}  10333.8p {lo}  10353.8p {hi}  10583.8p {hi}  10603.8p {lo}  10833.8p {lo}
+ 10853.8p {hi}  11833.8p {hi}  11853.8p {lo}  12083.8p {lo}  12103.8p {hi}
+ ) td={t0+tbuf+tcq+shift_realign}
RE1P e1p_source e1p 50
VE1N e1n_source 0 PWL(
+ 0 {hi}  333.75p {hi}  353.75p {lo}  583.75p {lo}  603.75p {hi}  833.75p {hi}
+ 853.75p {lo}  1083.75p {lo}  1103.75p {hi}  1333.75p {hi}  1353.75p {lo}  1583.75p {lo}
+ 1603.75p {hi}  2333.75p {hi}  2353.75p {lo}  2583.75p {lo}  2603.75p {hi}  3333.75p {hi}
+ 3353.75p {lo}  3583.75p {lo}  3603.75p {hi}  4583.75p {hi}  4603.75p {lo}  4833.75p {lo}
+ 4853.75p {hi}  5583.75p {hi}  5603.75p {lo}  5833.75p {lo}  5853.75p {hi}  6083.75p {hi}
+ 6103.75p {lo}  6333.75p {lo}  6353.75p {hi}  6583.75p {hi}  6603.75p {lo}  7583.75p {lo}
+ 7603.75p {hi}  7833.75p {hi}  7853.75p {lo}  8083.75p {lo}  8103.75p {hi}  8583.75p {hi}
+ 8603.75p {lo}  9083.75p {lo}  9103.75p {hi}  9833.75p {hi}  9853.75p {lo}  10083.8p {lo}
+ 10103.8p {hi}  10333.8p {hi}  10353.8p {lo}  10583.8p {lo}  10603.8p {hi}  10833.8p {hi}
+ 10853.8p {lo}  11833.8p {lo}  11853.8p {hi}  12083.8p {hi}  12103.8p {lo}
+ ) td={t0+tbuf+tcq+shift_realign}
RE1N e1n_source e1n 50

VD2P d2p_source 0 PWL(
+ 0 {hi}  365p {hi}  385p {lo}  615p {lo}  635p {hi}  1115p {hi}
+ 1135p {lo}  2115p {lo}  2135p {hi}  4365p {hi}  4385p {lo}  4865p {lo}
+ 4885p {hi}  5115p {hi}  5135p {lo}  5615p {lo}  5635p {hi}  5865p {hi}
+ 5885p {lo}  6365p {lo}  6385p {hi}  6865p {hi}  6885p {lo}  7115p {lo}
+ 7135p {hi}  7365p {hi}  7385p {lo}  9115p {lo}  9135p {hi}  9865p {hi}
+ 9885p {lo}  10365p {lo}  10385p {hi}  10615p {hi}  10635p {lo}  11365p {lo}
+ 11385p {hi}  11615p {hi}  11635p {lo}  12115p {lo}  12135p {hi}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RD2P d2p_source d2p 50
VD2N d2n_source 0 PWL(
+ 0 {lo}  365p {lo}  385p {hi}  615p {hi}  635p {lo}  1115p {lo}
+ 1135p {hi}  2115p {hi}  2135p {lo}  4365p {lo}  4385p {hi}  4865p {hi}
+ 4885p {lo}  5115p {lo}  5135p {hi}  5615p {hi}  5635p {lo}  5865p {lo}
+ 5885p {hi}  6365p {hi}  6385p {lo}  6865p {lo}  6885p {hi}  7115p {hi}
+ 7135p {lo}  7365p {lo}  7385p {hi}  9115p {hi}  9135p {lo}  9865p {lo}
+ 9885p {hi}  10365p {hi}  10385p {lo}  10615p {lo}  10635p {hi}  11365p {hi}
+ 11385p {lo}  11615p {lo}  11635p {hi}  12115p {hi}  12135p {lo}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RD2N d2n_source d2n 50

VE2P e2p_source 0 PWL(
+ 0 {hi}  396.25p {hi}  416.25p {lo}  646.25p {lo}  666.25p {hi}  896.25p {hi}
+ 916.25p {lo}  1146.25p {lo}  1166.25p {hi}  1396.25p {hi}  1416.25p {lo}  1896.25p {lo}
+ 1916.25p {hi}  2396.25p {hi}  2416.25p {lo}  2646.25p {lo}  2666.25p {hi}  2896.25p {hi}
+ 2916.25p {lo}  3146.25p {lo}  3166.25p {hi}  3396.25p {hi}  3416.25p {lo}  3646.25p {lo}
+ 3666.25p {hi}  3896.25p {hi}  3916.25p {lo}  4146.25p {lo}  4166.25p {hi}  5146.25p {hi}
+ 5166.25p {lo}  5646.25p {lo}  5666.25p {hi}  5896.25p {hi}  5916.25p {lo}  6146.25p {lo}
+ 6166.25p {hi}  6646.25p {hi}  6666.25p {lo}  6896.25p {lo}  6916.25p {hi}  7146.25p {hi}
+ 7166.25p {lo}  7896.25p {lo}  7916.25p {hi}  8146.25p {hi}  8166.25p {lo}  8396.25p {lo}
+ 8416.25p {hi}  9146.25p {hi}  9166.25p {lo}  9396.25p {lo}  9416.25p {hi}  10396.2p {hi}
+ 10416.2p {lo}  10896.2p {lo}  10916.2p {hi}  11396.2p {hi}  11416.2p {lo}  11646.2p {lo}
+ 11666.2p {hi}  11896.2p {hi}  11916.2p {lo}  12146.2p {lo}  12166.2p {hi}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RE2P e2p_source e2p 50
VE2N e2n_source 0 PWL(
+ 0 {lo}  396.25p {lo}  416.25p {hi}  646.25p {hi}  666.25p {lo}  896.25p {lo}
+ 916.25p {hi}  1146.25p {hi}  1166.25p {lo}  1396.25p {lo}  1416.25p {hi}  1896.25p {hi}
+ 1916.25p {lo}  2396.25p {lo}  2416.25p {hi}  2646.25p {hi}  2666.25p {lo}  2896.25p {lo}
+ 2916.25p {hi}  3146.25p {hi}  3166.25p {lo}  3396.25p {lo}  3416.25p {hi}  3646.25p {hi}
+ 3666.25p {lo}  3896.25p {lo}  3916.25p {hi}  4146.25p {hi}  4166.25p {lo}  5146.25p {lo}
+ 5166.25p {hi}  5646.25p {hi}  5666.25p {lo}  5896.25p {lo}  5916.25p {hi}  6146.25p {hi}
+ 6166.25p {lo}  6646.25p {lo}  6666.25p {hi}  6896.25p {hi}  6916.25p {lo}  7146.25p {lo}
+ 7166.25p {hi}  7896.25p {hi}  7916.25p {lo}  8146.25p {lo}  8166.25p {hi}  8396.25p {hi}
+ 8416.25p {lo}  9146.25p {lo}  9166.25p {hi}  9396.25p {hi}  9416.25p {lo}  10396.2p {lo}
+ 10416.2p {hi}  10896.2p {hi}  10916.2p {lo}  11396.2p {lo}  11416.2p {hi}  11646.2p {hi}
+ 11666.2p {lo}  11896.2p {lo}  11916.2p {hi}  12146.2p {hi}  12166.2p {lo}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RE2N e2n_source e2n 50

VD3P d3p_source 0 PWL(
+ 0 {lo}  677.5p {lo}  697.5p {hi}  1177.5p {hi}  1197.5p {lo}  2677.5p {lo}
+ 2697.5p {hi}  4177.5p {hi}  4197.5p {lo}  4427.5p {lo}  4447.5p {hi}  5177.5p {hi}
+ 5197.5p {lo}  5427.5p {lo}  5447.5p {hi}  5927.5p {hi}  5947.5p {lo}  6427.5p {lo}
+ 6447.5p {hi}  6677.5p {hi}  6697.5p {lo}  6927.5p {lo}  6947.5p {hi}  7177.5p {hi}
+ 7197.5p {lo}  7427.5p {lo}  7447.5p {hi}  7927.5p {hi}  7947.5p {lo}  8177.5p {lo}
+ 8197.5p {hi}  8677.5p {hi}  8697.5p {lo}  8927.5p {lo}  8947.5p {hi}  9677.5p {hi}
+ 9697.5p {lo}  9927.5p {lo}  9947.5p {hi}  10177.5p {hi}  10197.5p {lo}  10427.5p {lo}
+ 10447.5p {hi}  10927.5p {hi}  10947.5p {lo}  11677.5p {lo}  11697.5p {hi}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RD3P d3p_source d3p 50
VD3N d3n_source 0 PWL(
+ 0 {hi}  677.5p {hi}  697.5p {lo}  1177.5p {lo}  1197.5p {hi}  2677.5p {hi}
+ 2697.5p {lo}  4177.5p {lo}  4197.5p {hi}  4427.5p {hi}  4447.5p {lo}  5177.5p {lo}
+ 5197.5p {hi}  5427.5p {hi}  5447.5p {lo}  5927.5p {lo}  5947.5p {hi}  6427.5p {hi}
+ 6447.5p {lo}  6677.5p {lo}  6697.5p {hi}  6927.5p {hi}  6947.5p {lo}  7177.5p {lo}
+ 7197.5p {hi}  7427.5p {hi}  7447.5p {lo}  7927.5p {lo}  7947.5p {hi}  8177.5p {hi}
+ 8197.5p {lo}  8677.5p {lo}  8697.5p {hi}  8927.5p {hi}  8947.5p {lo}  9677.5p {lo}
+ 9697.5p {hi}  9927.5p {hi}  9947.5p {lo}  10177.5p {lo}  10197.5p {hi}  10427.5p {hi}
+ 10447.5p {lo}  10927.5p {lo}  10947.5p {hi}  11677.5p {hi}  11697.5p {lo}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RD3N d3n_source d3n 50

VE3P e3p_source 0 PWL(
+ 0 {lo}  458.75p {lo}  478.75p {hi}  708.75p {hi}  728.75p {lo}  958.75p {lo}
+ 978.75p {hi}  1208.75p {hi}  1228.75p {lo}  1708.75p {lo}  1728.75p {hi}  2208.75p {hi}
+ 2228.75p {lo}  2458.75p {lo}  2478.75p {hi}  2708.75p {hi}  2728.75p {lo}  2958.75p {lo}
+ 2978.75p {hi}  3208.75p {hi}  3228.75p {lo}  3458.75p {lo}  3478.75p {hi}  3708.75p {hi}
+ 3728.75p {lo}  3958.75p {lo}  3978.75p {hi}  4208.75p {hi}  4228.75p {lo}  4458.75p {lo}
+ 4478.75p {hi}  4708.75p {hi}  4728.75p {lo}  4958.75p {lo}  4978.75p {hi}  5208.75p {hi}
+ 5228.75p {lo}  5458.75p {lo}  5478.75p {hi}  5708.75p {hi}  5728.75p {lo}  6458.75p {lo}
+ 6478.75p {hi}  6708.75p {hi}  6728.75p {lo}  6958.75p {lo}  6978.75p {hi}  7958.75p {hi}
+ 7978.75p {lo}  9208.75p {lo}  9228.75p {hi}  9458.75p {hi}  9478.75p {lo}  9958.75p {lo}
+ 9978.75p {hi}  10208.8p {hi}  10228.8p {lo}  10708.8p {lo}  10728.8p {hi}  10958.8p {hi}
+ 10978.8p {lo}  11208.8p {lo}  11228.8p {hi}  11458.8p {hi}  11478.8p {lo}  11708.8p {lo}
+ 11728.8p {hi}  12208.8p {hi}  12228.8p {lo}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RE3P e3p_source e3p 50
VE3N e3n_source 0 PWL(
+ 0 {hi}  458.75p {hi}  478.75p {lo}  708.75p {lo}  728.75p {hi}  958.75p {hi}
+ 978.75p {lo}  1208.75p {lo}  1228.75p {hi}  1708.75p {hi}  1728.75p {lo}  2208.75p {lo}
+ 2228.75p {hi}  2458.75p {hi}  2478.75p {lo}  2708.75p {lo}  2728.75p {hi}  2958.75p {hi}
+ 2978.75p {lo}  3208.75p {lo}  3228.75p {hi}  3458.75p {hi}  3478.75p {lo}  3708.75p {lo}
+ 3728.75p {hi}  3958.75p {hi}  3978.75p {lo}  4208.75p {lo}  4228.75p {hi}  4458.75p {hi}
+ 4478.75p {lo}  4708.75p {lo}  4728.75p {hi}  4958.75p {hi}  4978.75p {lo}  5208.75p {lo}
+ 5228.75p {hi}  5458.75p {hi}  5478.75p {lo}  5708.75p {lo}  5728.75p {hi}  6458.75p {hi}
+ 6478.75p {lo}  6708.75p {lo}  6728.75p {hi}  6958.75p {hi}  6978.75p {lo}  7958.75p {lo}
+ 7978.75p {hi}  9208.75p {hi}  9228.75p {lo}  9458.75p {lo}  9478.75p {hi}  9958.75p {hi}
+ 9978.75p {lo}  10208.8p {lo}  10228.8p {hi}  10708.8p {hi}  10728.8p {lo}  10958.8p {lo}
+ 10978.8p {hi}  11208.8p {hi}  11228.8p {lo}  11458.8p {lo}  11478.8p {hi}  11708.8p {hi}
+ 11728.8p {lo}  12208.8p {lo}  12228.8p {hi}
+ ) td={t0+tbuf+tcq+shift_direct+shift_late}
RE3N e3n_source e3n 50
* end of the written sources
.if (split == 0)

* block under test on its own clock buffer
XCK k3p k3n ckp ckn vbh vgn vcc vdd 0 clk_buf
X1 d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n ckp ckn
+ r0p r0n r1p r1n callp calln vbh vgn vcc_block vdd_block 0 phase_decision

.else

* The same cells wired as in phase_decision, with the comparators and the call
* latch on buffers of their own, so that their clocks can be moved against the
* realign clock. Keep this copy in step with analog/phase_decision.sp.
VKCP kcp_source 0 PULSE({vdd-0.3} {vdd} {t0+93.75p-10p+skew_compare} 20p 20p 105p 250p)
VKCN kcn_source 0 PULSE({vdd} {vdd-0.3} {t0+93.75p-10p+skew_compare} 20p 20p 105p 250p)
RKCP kcp_source kcp 50
RKCN kcn_source kcn 50
VKTP ktp_source 0 PULSE({vdd-0.3} {vdd} {t0+93.75p-10p+skew_toggle} 20p 20p 105p 250p)
VKTN ktn_source 0 PULSE({vdd} {vdd-0.3} {t0+93.75p-10p+skew_toggle} 20p 20p 105p 250p)
RKTP ktp_source ktp 50
RKTN ktn_source ktn 50
XCKR k3p k3n ckrp ckrn vbh vgn vcc vdd 0 clk_buf
XCKC kcp kcn ckcp ckcn vbh vgn vcc vdd 0 clk_buf
XCKT ktp ktn cktp cktn vbh vgn vcc vdd 0 clk_buf
XRD0 d0p d0n ckrp ckrn r0p r0n vbh vgn vcc_block vdd_block 0 realign
XRD1 d1p d1n ckrp ckrn r1p r1n vbh vgn vcc_block vdd_block 0 realign
XRE0 e0p e0n ckrp ckrn s0p s0n vbh vgn vcc_block vdd_block 0 realign
XRE1 e1p e1n ckrp ckrn s1p s1n vbh vgn vcc_block vdd_block 0 realign
XD0 r0p r0n s0p s0n r1p r1n up down trans vbh vgn vcc_block vdd_block 0 ed_decoder
XD1 r1p r1n s1p s1n d2p d2n up down trans vbh vgn vcc_block vdd_block 0 ed_decoder
XD2 d2p d2n e2p e2n d3p d3n up down trans vbh vgn vcc_block vdd_block 0 ed_decoder
XD3 d3p d3n e3p e3n d0p d0n up down trans vbh vgn vcc_block vdd_block 0 ed_decoder
XC up down trans ckcp ckcn callp calln votep voten quietp quietn vbh vgn vcc_block vdd_block 0 vote_compare
XT votep voten quietp quietn cktp cktn callp calln vbh vgn vcc_block vdd_block 0 vote_toggle
XW1 up 0 cparasitic c=20f
XW2 down 0 cparasitic c=20f
XW3 trans 0 cparasitic c=20f
XW4 r0p 0 cparasitic c=12f
XW5 r0n 0 cparasitic c=12f
XW6 r1p 0 cparasitic c=12f
XW7 r1n 0 cparasitic c=12f
XW8 s0p 0 cparasitic c=8f
XW9 s0n 0 cparasitic c=8f
XW10 s1p 0 cparasitic c=8f
XW11 s1n 0 cparasitic c=8f
XW12 ckrp 0 cparasitic c=18f
XW13 ckrn 0 cparasitic c=18f
XW14 ckcp 0 cparasitic c=8f
XW15 ckcn 0 cparasitic c=8f
XW16 cktp 0 cparasitic c=4f
XW17 cktn 0 cparasitic c=4f
XW18 votep 0 cparasitic c=6f
XW19 voten 0 cparasitic c=6f
XW20 quietp 0 cparasitic c=6f
XW21 quietn 0 cparasitic c=6f
XW22 callp 0 cparasitic c=10f
XW23 calln 0 cparasitic c=10f

.endif

* next stages, 1:2 demuxes held in one clock state
VHP hp 0 {vdd-0.85}
VHN hn 0 {vdd-1.1}
XL0 r0p r0n hp hn l00p l00n l01p l01n vbh vgn vcc vdd 0 cml_demux2
XL1 r1p r1n hp hn l10p l10n l11p l11n vbh vgn vcc vdd 0 cml_demux2
XL2 callp calln hp hn l20p l20n l21p l21n vbh vgn vcc vdd 0 cml_demux2

.control
set noaskquit
option noinit

* device limits at the operating point
echo "step: operating point"
op
compose hbt_count values 6 6 6 6 26 26 26 26 17 16
compose mos_count values 1 1 1 1 3 3 3 3 2 2
let vce_max = 0
let lv_vmax = 0
let j = 0
foreach inst x1.xrd0 x1.xrd1 x1.xre0 x1.xre1 x1.xd0 x1.xd1 x1.xd2 x1.xd3 x1.xc x1.xt
  let k = 1
  while k le hbt_count[j]
    set num = $&k
    set dev = @q.{$inst}.xq{$num}.qnpn13g2
    let ic = {$dev}[ic]
    let vce = {$dev}[vbe] - {$dev}[vbc]
    if abs(ic) gt 1e-6
      let vce = ({$dev}[p] - {$dev}[ib] * {$dev}[vbe]) / ic
    end
    if vce gt vce_max
      let vce_max = vce
    end
    let k = k + 1
  end
  let k = 1
  while k le mos_count[j]
    set num = $&k
    set dev = @n.{$inst}.xm{$num}.nsg13_lv_nmos
    let vds = {$dev}[vds]
    let vgs = {$dev}[vgs]
    let vsb = {$dev}[vsb]
    foreach v abs(vds) abs(vgs) abs(vgs-vds) abs(vds+vsb) abs(vgs+vsb) abs(vsb)
      let val = $v
      if val gt lv_vmax
        let lv_vmax = val
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
echo "vce_max = $&vce_max"
echo "lv_vmax = $&lv_vmax"

* clock buffer delay, which the sampler outputs follow as well
echo "step: clock buffer delay"
save v(k3p) v(k3n) v(ckp) v(ckn)
tran 0.25p 650p
linearize
let din = v(k3p) - v(k3n)
let dout = v(ckp) - v(ckn)
let t_in = -1
let t_out = -1
let i = floor((t0 + 200e-12) / 0.25e-12)
while i lt length(time) - 1
  if t_in lt 0
    if din[i] lt 0
      if din[i+1] ge 0
        let t_in = time[i] + 0.25e-12 * din[i] / (din[i] - din[i+1])
      end
    end
  end
  if t_out lt 0
    if dout[i] lt 0
      if dout[i+1] ge 0
        let t_out = time[i] + 0.25e-12 * dout[i] / (dout[i] - dout[i+1])
      end
    end
  end
  let i = i + 1
end
if t_in lt 0
  echo "fail: no clock edge at the buffer input"
  quit 1
end
if t_out lt t_in
  echo "fail: no clock edge at the buffer output"
  quit 1
end
let tbuf = t_out - t_in
echo "clock buffer delay: $&tbuf s"
set buffer_delay = $&tbuf
alterparam tbuf = $&tbuf
reset

* whole sequence against the rule
echo "step: group sequence"
delete all
save v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
save v(e0p) v(e0n) v(e1p) v(e1n) v(e2p) v(e2n) v(e3p) v(e3n)
save v(callp) v(calln) i(vblock) i(vblock_lv)
tran 1p 12.5n 0 4p
linearize
let tbuf = $buffer_delay
let ngroups = 48
let dt = 1e-12
let sd0 = v(d0p) - v(d0n)
let sd1 = v(d1p) - v(d1n)
let sd2 = v(d2p) - v(d2n)
let sd3 = v(d3p) - v(d3n)
let se0 = v(e0p) - v(e0n)
let se1 = v(e1p) - v(e1n)
let se2 = v(e2p) - v(e2n)
let se3 = v(e3p) - v(e3n)
let scall = v(callp) - v(calln)
let rule_errors = 0
let checked = 0
let previous = -1
let chain = -1
set calls = ( )
set bits_d0 = ( )
set bits_e0 = ( )
set bits_d1 = ( )
set bits_e1 = ( )
let n = 0
while n lt ngroups
  let base = t0 + tbuf + tcq + n * 250e-12 + 125e-12
  let d0 = sd0[floor(base / dt + 0.5)] gt 0
  let e0 = se0[floor((base + 31.25e-12) / dt + 0.5)] gt 0
  let d1 = sd1[floor((base + 62.5e-12) / dt + 0.5)] gt 0
  let e1 = se1[floor((base + 93.75e-12) / dt + 0.5)] gt 0
  let d2 = sd2[floor((base + 125e-12) / dt + 0.5)] gt 0
  let e2 = se2[floor((base + 156.25e-12) / dt + 0.5)] gt 0
  let d3 = sd3[floor((base + 187.5e-12) / dt + 0.5)] gt 0
  let e3 = se3[floor((base + 218.75e-12) / dt + 0.5)] gt 0
  let dn = sd0[floor((base + 250e-12) / dt + 0.5)] gt 0
  let change0 = abs(d0 - d1)
  let change1 = abs(d1 - d2)
  let change2 = abs(d2 - d3)
  let change3 = abs(d3 - dn)
  let transitions = change0 + change1 + change2 + change3
  let votes = change0 * (1 - 2 * abs(e0 - d0)) + change1 * (1 - 2 * abs(e1 - d1))
  let votes = votes + change2 * (1 - 2 * abs(e2 - d2)) + change3 * (1 - 2 * abs(e3 - d3))
  let call = -1
  if votes gt 0
    let call = 1
  end
  if votes lt 0
    let call = 0
  end
  if votes eq 0
    if previous ge 0
      let call = previous
      if transitions eq 0
        let call = 1 - previous
      end
    end
  end
  if call lt 0
    echo "fail: group $&n has no defined call"
    quit 1
  end
  if n lt 8
    let rule = chain
    if votes gt 0
      let rule = 1
    end
    if votes lt 0
      let rule = 0
    end
    if votes eq 0
      if transitions eq 0
        let rule = 1 - chain
      end
    end
    let chain = rule
    set calls = ( $calls $&rule )
    set bits_d0 = ( $bits_d0 $&d0 )
    set bits_e0 = ( $bits_e0 $&e0 )
    set bits_d1 = ( $bits_d1 $&d1 )
    set bits_e1 = ( $bits_e1 $&e1 )
  end
  let first = scall[floor((t0 + n * 250e-12 + 525e-12) / dt + 0.5)] gt 0
  let middle = scall[floor((t0 + n * 250e-12 + 557.5e-12) / dt + 0.5)] gt 0
  let last = scall[floor((t0 + n * 250e-12 + 590e-12) / dt + 0.5)] gt 0
  if abs(first - call) + abs(middle - call) + abs(last - call) gt 0
    let rule_errors = rule_errors + 1
    echo "group $&n: votes $&votes, transitions $&transitions, expected $&call, seen $&first $&middle $&last"
  end
  let previous = middle
  let checked = checked + 1
  let n = n + 1
end
let iphase_ma = 1e3 * (mean(i(vblock)) + mean(i(vblock_lv)))
if checked lt ngroups
  echo "fail: only $&checked groups were checked"
  quit 1
end
echo "rule_errors = $&rule_errors"
echo "groups = $&checked"
echo "iphase_ma = $&iphase_ma"

* Stop after the rule when the margins are not wanted
if margins = 0
  quit
end

* setup and hold margins
* Each search halves 0 to 96 ps four times, so every margin is known to 6 ps
* and a search that never fails stops at 90 ps. The first four move the sampler
* outputs, the last three move the clock of the comparators or of the call latch
* in the copy with split clocks. When the call latch clock moves, the call is
* read in that latch's own hold phase.
set results = ( )
foreach margin realign_setup realign_hold compare_setup compare_hold compare_clock toggle_setup toggle_hold
  echo "step: $margin search"
  set parameter = shift_realign
  set sign = 1
  set split_value = 0
  set check = realign
  strcmp same $margin realign_hold
  if $same eq 0
    set sign = -1
  end
  strcmp same $margin compare_setup
  if $same eq 0
    set parameter = shift_late
    set check = call
  end
  strcmp same $margin compare_hold
  if $same eq 0
    set parameter = shift_direct
    set sign = -1
    set check = call
  end
  strcmp same $margin compare_clock
  if $same eq 0
    set parameter = skew_compare
    set split_value = 1
    set check = call
  end
  strcmp same $margin toggle_setup
  if $same eq 0
    set parameter = skew_toggle
    set sign = -1
    set split_value = 1
    set check = call
  end
  strcmp same $margin toggle_hold
  if $same eq 0
    set parameter = skew_toggle
    set split_value = 1
    set check = call
  end
  set sample_shift = 0
  strcmp same $parameter skew_toggle
  if $same eq 0
    set sample_shift = 1
  end
  set low = 0
  set high = 96e-12
  set offset = 0
  set search = 0
  while $search lt 4
    let trial = ($low + $high) / 2
    let value = $sign * trial
    set trial_value = $&trial
    set shift_value = $&value
    alterparam split = $split_value
    alterparam shift_realign = 0
    alterparam shift_late = 0
    alterparam shift_direct = 0
    alterparam skew_compare = 0
    alterparam skew_toggle = 0
    alterparam $parameter = $shift_value
    reset
    delete all
    save v(callp) v(calln) v(r0p) v(r0n) v(r1p) v(r1n)
    if $split_value eq 0
      save v(x1.s0p) v(x1.s0n) v(x1.s1p) v(x1.s1n)
    else
      save v(ckrp) v(ckrn) v(ckcp) v(ckcn) v(cktp) v(cktn)
    end
    tran 1p 2.1n 0 4p
    linearize
    let tbuf = $buffer_delay
    let dt = 1e-12
    let scall = v(callp) - v(calln)
    let failures = 0
    let n = 0
    while n lt 6
      let position = n + 1
      set index = $&position
      let when = t0 + n * 250e-12 + $sample_shift * $shift_value
      strcmp same $check call
      if $same eq 0
        let expect = $calls[$index]
        let first = scall[floor((when + 525e-12) / dt + 0.5)] gt 0
        let middle = scall[floor((when + 557.5e-12) / dt + 0.5)] gt 0
        let last = scall[floor((when + 590e-12) / dt + 0.5)] gt 0
        let failures = failures + abs(first - expect) + abs(middle - expect) + abs(last - expect)
      else
        let k = floor((when + tbuf + 328.75e-12) / dt + 0.5)
        let failures = failures + abs((v(r0p)[k] gt v(r0n)[k]) - $bits_d0[$index])
        let failures = failures + abs((v(r1p)[k] gt v(r1n)[k]) - $bits_d1[$index])
        let failures = failures + abs((v(x1.s0p)[k] gt v(x1.s0n)[k]) - $bits_e0[$index])
        let failures = failures + abs((v(x1.s1p)[k] gt v(x1.s1n)[k]) - $bits_e1[$index])
      end
      let n = n + 1
    end
    if $split_value eq 1
      let realign_edge = -1
      let compare_edge = -1
      let toggle_edge = -1
      let i = floor((t0 + 200e-12) / dt)
      let stop = floor((t0 + 500e-12) / dt)
      let dr = v(ckrp) - v(ckrn)
      let dc = v(ckcp) - v(ckcn)
      let dg = v(cktp) - v(cktn)
      while i lt stop
        if realign_edge lt 0
          if dr[i] lt 0
            if dr[i+1] ge 0
              let realign_edge = time[i] + dt * dr[i] / (dr[i] - dr[i+1])
            end
          end
        end
        if compare_edge lt 0
          if dc[i] lt 0
            if dc[i+1] ge 0
              let compare_edge = time[i] + dt * dc[i] / (dc[i] - dc[i+1])
            end
          end
        end
        if toggle_edge lt 0
          if dg[i] lt 0
            if dg[i+1] ge 0
              let toggle_edge = time[i] + dt * dg[i] / (dg[i] - dg[i+1])
            end
          end
        end
        let i = i + 1
      end
      if realign_edge lt 0
        echo "fail: no realign clock edge"
        quit 1
      end
      if compare_edge lt 0
        echo "fail: no comparator clock edge"
        quit 1
      end
      if toggle_edge lt 0
        echo "fail: no call latch clock edge"
        quit 1
      end
      let base = compare_edge - realign_edge - $shift_value
      strcmp same $parameter skew_toggle
      if $same eq 0
        let base = $sign * (toggle_edge - compare_edge - $shift_value)
      end
      set offset = $&base
    end
    echo "$margin trial $shift_value s: $&failures wrong captures"
    if failures gt 0
      set high = $trial_value
    else
      set low = $trial_value
    end
    let next = $search + 1
    set search = $&next
  end
  let result = floor(($low + $offset) * 1e12 + 0.5)
  set results = ( $results $&result )
  echo "$margin: $&result ps"
end
let setup_realign_ps = $results[1]
let hold_realign_ps = $results[2]
let setup_compare_ps = $results[3]
let hold_compare_ps = min($results[4], $results[5])
let setup_toggle_ps = $results[6]
let hold_toggle_ps = $results[7]
let setup_min_ps = min(setup_realign_ps, min(setup_compare_ps, setup_toggle_ps))
let hold_min_ps = min(hold_realign_ps, min(hold_compare_ps, hold_toggle_ps))
echo "setup_realign_ps = $&setup_realign_ps"
echo "hold_realign_ps = $&hold_realign_ps"
echo "setup_compare_ps = $&setup_compare_ps"
echo "hold_compare_ps = $&hold_compare_ps"
echo "setup_toggle_ps = $&setup_toggle_ps"
echo "hold_toggle_ps = $&hold_toggle_ps"
echo "setup_min_ps = $&setup_min_ps"
echo "hold_min_ps = $&hold_min_ps"
.endc
.end
