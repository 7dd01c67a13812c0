* Sampler bank


.subckt sampler_bank inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd vss

* Load the data input tree
XCDP inp vss cparasitic c=20f                        ; 100 um trunk
XCDN inn vss cparasitic c=20f                        ; 100 um trunk
XCD0P inp vss cparasitic c=5f                        ; 25 um branch to S0
XCD0N inn vss cparasitic c=5f                        ; 25 um branch to S0
XCD1P inp vss cparasitic c=5f                        ; 25 um branch to S1
XCD1N inn vss cparasitic c=5f                        ; 25 um branch to S1
XCD2P inp vss cparasitic c=5f                        ; 25 um branch to S2
XCD2N inn vss cparasitic c=5f                        ; 25 um branch to S2
XCD3P inp vss cparasitic c=5f                        ; 25 um branch to S3
XCD3N inn vss cparasitic c=5f                        ; 25 um branch to S3
XCD4P inp vss cparasitic c=5f                        ; 25 um branch to S4
XCD4N inn vss cparasitic c=5f                        ; 25 um branch to S4
XCD5P inp vss cparasitic c=5f                        ; 25 um branch to S5
XCD5N inn vss cparasitic c=5f                        ; 25 um branch to S5
XCD6P inp vss cparasitic c=5f                        ; 25 um branch to S6
XCD6N inn vss cparasitic c=5f                        ; 25 um branch to S6
XCD7P inp vss cparasitic c=5f                        ; 25 um branch to S7
XCD7N inn vss cparasitic c=5f                        ; 25 um branch to S7

* Sample D0 with S0 on pair 0
XCI0P ck0p vss cparasitic c=10f                      ; 50 um to the buffer
XCI0N ck0n vss cparasitic c=10f                      ; 50 um
XB0 ck0p ck0n c0p c0n vbh vgn vcc vdd vss clk_buf
XCC0P c0p vss cparasitic c=20f                       ; 100 um to master and slave
XCC0N c0n vss cparasitic c=20f                       ; 100 um
XM0 inp inn c0p c0n m0p m0n t00 t01 t02 t03 t04 vbh vgn vcc vdd vss samp_master
XCM0P m0p vss cparasitic c=4f                        ; 20 um
XCM0N m0n vss cparasitic c=4f                        ; 20 um
XS0 m0p m0n c0p c0n d0p d0n vbh vgn vcc vdd vss samp_slave

* Sample E0 with S1 on pair 1
XCI1P ck1p vss cparasitic c=10f                      ; 50 um to the buffer
XCI1N ck1n vss cparasitic c=10f                      ; 50 um
XB1 ck1p ck1n c1p c1n vbh vgn vcc vdd vss clk_buf
XCC1P c1p vss cparasitic c=20f                       ; 100 um to master and slave
XCC1N c1n vss cparasitic c=20f                       ; 100 um
XM1 inp inn c1p c1n m1p m1n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
XCM1P m1p vss cparasitic c=4f                        ; 20 um
XCM1N m1n vss cparasitic c=4f                        ; 20 um
XS1 m1p m1n c1p c1n e0p e0n vbh vgn vcc vdd vss samp_slave

* Sample D1 with S2 on pair 2
XCI2P ck2p vss cparasitic c=10f                      ; 50 um to the buffer
XCI2N ck2n vss cparasitic c=10f                      ; 50 um
XB2 ck2p ck2n c2p c2n vbh vgn vcc vdd vss clk_buf
XCC2P c2p vss cparasitic c=20f                       ; 100 um to master and slave
XCC2N c2n vss cparasitic c=20f                       ; 100 um
XM2 inp inn c2p c2n m2p m2n t10 t11 t12 t13 t14 vbh vgn vcc vdd vss samp_master
XCM2P m2p vss cparasitic c=4f                        ; 20 um
XCM2N m2n vss cparasitic c=4f                        ; 20 um
XS2 m2p m2n c2p c2n d1p d1n vbh vgn vcc vdd vss samp_slave

* Sample E1 with S3 on pair 3
XCI3P ck3p vss cparasitic c=10f                      ; 50 um to the buffer
XCI3N ck3n vss cparasitic c=10f                      ; 50 um
XB3 ck3p ck3n c3p c3n vbh vgn vcc vdd vss clk_buf
XCC3P c3p vss cparasitic c=20f                       ; 100 um to master and slave
XCC3N c3n vss cparasitic c=20f                       ; 100 um
XM3 inp inn c3p c3n m3p m3n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
XCM3P m3p vss cparasitic c=4f                        ; 20 um
XCM3N m3n vss cparasitic c=4f                        ; 20 um
XS3 m3p m3n c3p c3n e1p e1n vbh vgn vcc vdd vss samp_slave

* Sample D2 with S4 on pair 0 inverted
XCI4P ck0n vss cparasitic c=10f                      ; 50 um to the buffer
XCI4N ck0p vss cparasitic c=10f                      ; 50 um
XB4 ck0n ck0p c4p c4n vbh vgn vcc vdd vss clk_buf
XCC4P c4p vss cparasitic c=20f                       ; 100 um to master and slave
XCC4N c4n vss cparasitic c=20f                       ; 100 um
XM4 inp inn c4p c4n m4p m4n t20 t21 t22 t23 t24 vbh vgn vcc vdd vss samp_master
XCM4P m4p vss cparasitic c=4f                        ; 20 um
XCM4N m4n vss cparasitic c=4f                        ; 20 um
XS4 m4p m4n c4p c4n d2p d2n vbh vgn vcc vdd vss samp_slave

* Sample E2 with S5 on pair 1 inverted
XCI5P ck1n vss cparasitic c=10f                      ; 50 um to the buffer
XCI5N ck1p vss cparasitic c=10f                      ; 50 um
XB5 ck1n ck1p c5p c5n vbh vgn vcc vdd vss clk_buf
XCC5P c5p vss cparasitic c=20f                       ; 100 um to master and slave
XCC5N c5n vss cparasitic c=20f                       ; 100 um
XM5 inp inn c5p c5n m5p m5n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
XCM5P m5p vss cparasitic c=4f                        ; 20 um
XCM5N m5n vss cparasitic c=4f                        ; 20 um
XS5 m5p m5n c5p c5n e2p e2n vbh vgn vcc vdd vss samp_slave

* Sample D3 with S6 on pair 2 inverted
XCI6P ck2n vss cparasitic c=10f                      ; 50 um to the buffer
XCI6N ck2p vss cparasitic c=10f                      ; 50 um
XB6 ck2n ck2p c6p c6n vbh vgn vcc vdd vss clk_buf
XCC6P c6p vss cparasitic c=20f                       ; 100 um to master and slave
XCC6N c6n vss cparasitic c=20f                       ; 100 um
XM6 inp inn c6p c6n m6p m6n t30 t31 t32 t33 t34 vbh vgn vcc vdd vss samp_master
XCM6P m6p vss cparasitic c=4f                        ; 20 um
XCM6N m6n vss cparasitic c=4f                        ; 20 um
XS6 m6p m6n c6p c6n d3p d3n vbh vgn vcc vdd vss samp_slave

* Sample E3 with S7 on pair 3 inverted
XCI7P ck3n vss cparasitic c=10f                      ; 50 um to the buffer
XCI7N ck3p vss cparasitic c=10f                      ; 50 um
XB7 ck3n ck3p c7p c7n vbh vgn vcc vdd vss clk_buf
XCC7P c7p vss cparasitic c=20f                       ; 100 um to master and slave
XCC7N c7n vss cparasitic c=20f                       ; 100 um
XM7 inp inn c7p c7n m7p m7n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
XCM7P m7p vss cparasitic c=4f                        ; 20 um
XCM7N m7n vss cparasitic c=4f                        ; 20 um
XS7 m7p m7n c7p c7n e3p e3n vbh vgn vcc vdd vss samp_slave

.ends sampler_bank
