* Sampler bank

.subckt sampler_bank inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd vss

* Drawn masters and clock buffers
* The wires inside the front are drawn, so their loads come from its extraction. The
* estimates below cover only the wiring between the front and the slaves.
Xfront inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n vbh vgn vcc vdd vss samp_bank_front

* Load the data and clock inputs
* The clock pairs enter the front at its left edge and are drawn from there to both of
* their buffers, so only the stub to that edge is estimated here.
XCDP inp vss cparasitic c=20f                        ; 100 um trunk
XCDN inn vss cparasitic c=20f                        ; 100 um trunk
XCI0P ck0p vss cparasitic c=10f                      ; 50 um to the front's edge
XCI0N ck0n vss cparasitic c=10f
XCI1P ck1p vss cparasitic c=10f                      ; 50 um to the front's edge
XCI1N ck1n vss cparasitic c=10f
XCI2P ck2p vss cparasitic c=10f                      ; 50 um to the front's edge
XCI2N ck2n vss cparasitic c=10f
XCI3P ck3p vss cparasitic c=10f                      ; 50 um to the front's edge
XCI3N ck3n vss cparasitic c=10f

* Slave 0
XCC0P c0p vss cparasitic c=10f                       ; 50 um to the slave
XCC0N c0n vss cparasitic c=10f
XCM0P m0p vss cparasitic c=4f                        ; 20 um
XCM0N m0n vss cparasitic c=4f
XS0 m0p m0n c0p c0n d0p d0n vbh vgn vcc vdd vss samp_slave

* Slave 1
XCC1P c1p vss cparasitic c=10f                       ; 50 um to the slave
XCC1N c1n vss cparasitic c=10f
XCM1P m1p vss cparasitic c=4f                        ; 20 um
XCM1N m1n vss cparasitic c=4f
XS1 m1p m1n c1p c1n e0p e0n vbh vgn vcc vdd vss samp_slave

* Slave 2
XCC2P c2p vss cparasitic c=10f                       ; 50 um to the slave
XCC2N c2n vss cparasitic c=10f
XCM2P m2p vss cparasitic c=4f                        ; 20 um
XCM2N m2n vss cparasitic c=4f
XS2 m2p m2n c2p c2n d1p d1n vbh vgn vcc vdd vss samp_slave

* Slave 3
XCC3P c3p vss cparasitic c=10f                       ; 50 um to the slave
XCC3N c3n vss cparasitic c=10f
XCM3P m3p vss cparasitic c=4f                        ; 20 um
XCM3N m3n vss cparasitic c=4f
XS3 m3p m3n c3p c3n e1p e1n vbh vgn vcc vdd vss samp_slave

* Slave 4
XCC4P c4p vss cparasitic c=10f                       ; 50 um to the slave
XCC4N c4n vss cparasitic c=10f
XCM4P m4p vss cparasitic c=4f                        ; 20 um
XCM4N m4n vss cparasitic c=4f
XS4 m4p m4n c4p c4n d2p d2n vbh vgn vcc vdd vss samp_slave

* Slave 5
XCC5P c5p vss cparasitic c=10f                       ; 50 um to the slave
XCC5N c5n vss cparasitic c=10f
XCM5P m5p vss cparasitic c=4f                        ; 20 um
XCM5N m5n vss cparasitic c=4f
XS5 m5p m5n c5p c5n e2p e2n vbh vgn vcc vdd vss samp_slave

* Slave 6
XCC6P c6p vss cparasitic c=10f                       ; 50 um to the slave
XCC6N c6n vss cparasitic c=10f
XCM6P m6p vss cparasitic c=4f                        ; 20 um
XCM6N m6n vss cparasitic c=4f
XS6 m6p m6n c6p c6n d3p d3n vbh vgn vcc vdd vss samp_slave

* Slave 7
XCC7P c7p vss cparasitic c=10f                       ; 50 um to the slave
XCC7N c7n vss cparasitic c=10f
XCM7P m7p vss cparasitic c=4f                        ; 20 um
XCM7N m7n vss cparasitic c=4f
XS7 m7p m7n c7p c7n e3p e3n vbh vgn vcc vdd vss samp_slave

.ends sampler_bank
