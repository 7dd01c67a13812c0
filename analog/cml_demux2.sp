* CML 1:2 demultiplexer

.subckt cml_demux2 dp dn ckp ckn q0p q0n q1p q1n vbh vgn vcc vdd vss

* Latch, transparent while ckp > ckn
.subckt demux2_latch dp dn ckp ckn qp qn vgn vcc vss
XRP vcc qn vss rsil w=0.5u l=36.2u    ; 500 ohm, 250 mV at 0.5 mA
XRN vcc qp vss rsil w=0.5u l=36.2u
XQ1 qn dp track vss npn13G2 Nx=1      ; smallest emitter, 0.5 mA
XQ2 qp dn track vss npn13G2 Nx=1
XQ3 qn qp hold vss npn13G2 Nx=1       ; regenerates with a loop gain near 5
XQ4 qp qn hold vss npn13G2 Nx=1
XQ5 track ckp tail vss npn13G2 Nx=1   ; one of the 25 clock loads on the divider
XQ6 hold ckn tail vss npn13G2 Nx=1
XM1 tail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=5
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 mA from the 0.1 mA unit
XCQP qp vss cparasitic c=4f           ; 20 um to the next latch
XCQN qn vss cparasitic c=4f           ; 20 um
.ends demux2_latch

* Later bit, master and slave capture on the rising clock
XL1 dp dn ckn ckp m1p m1n vgn vcc vss demux2_latch
XL2 m1p m1n ckp ckn q1p q1n vgn vcc vss demux2_latch

* Earlier bit, captured on the falling clock and retimed to the rising one
XL3 dp dn ckp ckn m2p m2n vgn vcc vss demux2_latch
XL4 m2p m2n ckn ckp s2p s2n vgn vcc vss demux2_latch
XL5 s2p s2n ckp ckn q0p q0n vgn vcc vss demux2_latch

.ends cml_demux2
