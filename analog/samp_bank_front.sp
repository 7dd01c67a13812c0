* Sampler bank front: eight master latches and their clock buffers

.subckt samp_bank_front inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n vbh vgn vcc vdd vss

* Sample D0 with S0 on pair 0
XB0 ck0p ck0n c0p c0n vbh vgn vcc vdd vss clk_buf
XM0 inp inn c0p c0n m0p m0n t00 t01 t02 t03 t04 vbh vgn vcc vdd vss samp_master

* Sample E0 with S1 on pair 1
XB1 ck1p ck1n c1p c1n vbh vgn vcc vdd vss clk_buf
XM1 inp inn c1p c1n m1p m1n vss vss vss vss vss vbh vgn vcc vdd vss samp_master

* Sample D1 with S2 on pair 2
XB2 ck2p ck2n c2p c2n vbh vgn vcc vdd vss clk_buf
XM2 inp inn c2p c2n m2p m2n t10 t11 t12 t13 t14 vbh vgn vcc vdd vss samp_master

* Sample E1 with S3 on pair 3
XB3 ck3p ck3n c3p c3n vbh vgn vcc vdd vss clk_buf
XM3 inp inn c3p c3n m3p m3n vss vss vss vss vss vbh vgn vcc vdd vss samp_master

* Sample D2 with S4 on pair 0 inverted
XB4 ck0n ck0p c4p c4n vbh vgn vcc vdd vss clk_buf
XM4 inp inn c4p c4n m4p m4n t20 t21 t22 t23 t24 vbh vgn vcc vdd vss samp_master

* Sample E2 with S5 on pair 1 inverted
XB5 ck1n ck1p c5p c5n vbh vgn vcc vdd vss clk_buf
XM5 inp inn c5p c5n m5p m5n vss vss vss vss vss vbh vgn vcc vdd vss samp_master

* Sample D3 with S6 on pair 2 inverted
XB6 ck2n ck2p c6p c6n vbh vgn vcc vdd vss clk_buf
XM6 inp inn c6p c6n m6p m6n t30 t31 t32 t33 t34 vbh vgn vcc vdd vss samp_master

* Sample E3 with S7 on pair 3 inverted
XB7 ck3n ck3p c7p c7n vbh vgn vcc vdd vss clk_buf
XM7 inp inn c7p c7n m7p m7n vss vss vss vss vss vbh vgn vcc vdd vss samp_master

.ends samp_bank_front
