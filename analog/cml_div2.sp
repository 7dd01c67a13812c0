* CML divide-by-two

.subckt cml_div2 ckp ckn outp outn vbh vgn vcc vdd vss

* Latch, transparent while ckp > ckn
.subckt div2_latch dp dn ckp ckn qp qn vgn vcc vss
XRP vcc qn vss rsil w=0.5u l=36.2u    ; 500 ohm, 250 mV at 0.5 mA
XRN vcc qp vss rsil w=0.5u l=36.2u
XQ1 qn dp track vss npn13G2 Nx=1      ; smallest emitter, 0.5 mA
XQ2 qp dn track vss npn13G2 Nx=1
XQ3 qn qp hold vss npn13G2 Nx=1       ; regenerates with a loop gain near 5
XQ4 qp qn hold vss npn13G2 Nx=1
XQ5 track ckp tail vss npn13G2 Nx=1   ; switches fully on 250 mV of clock
XQ6 hold ckn tail vss npn13G2 Nx=1
XM1 tail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=5
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 mA from the 0.1 mA unit
XCQP qp vss cparasitic c=4f           ; 20 um to the other latch
XCQN qn vss cparasitic c=4f           ; 20 um
.ends div2_latch

* Divider loop, toggles after ckp rises
XL1 bn bp ckn ckp ap an vgn vcc vss div2_latch
XL2 ap an ckp ckn bp bn vgn vcc vss div2_latch

* Driver pair
* Each current source below hangs under a 150 mV drop, which keeps its VCE under 1.6 V at ff.
XQ1 drn bp pairtop vss npn13G2 Nx=1        ; 0.4 mA
XQ2 drp bn pairtop vss npn13G2 Nx=1
XRL1 vcc drn vss rsil w=0.5u l=45.7u       ; 625 ohm, 250 mV at 0.4 mA
XRL2 vcc drp vss rsil w=0.5u l=45.7u
XRS pairtop tailc vss rppd w=0.53u l=0.5u  ; 375 ohm, 150 mV
XQ3 tailc vbh taile vss npn13G2 Nx=1 m=4   ; 0.4 mA from the 0.1 mA unit
XRE taile vss vss rppd w=0.5u l=1.7u m=4

* Emitter followers to clock level
* The low follower current sets the divider delay near 40 ps with the 26 clock loads.
XQ4 vcc drp outp vss npn13G2 Nx=1          ; 0.6 mA
XQ5 vcc drn outn vss npn13G2 Nx=1
XRSP outp sinkp vss rppd w=0.8u l=0.5u     ; 250 ohm, 150 mV
XRSN outn sinkn vss rppd w=0.8u l=0.5u
XQ6 sinkp vbh sinkpe vss npn13G2 Nx=1 m=6  ; 0.6 mA from the 0.1 mA unit
XRE6 sinkpe vss vss rppd w=0.5u l=1.7u m=6
XQ7 sinkn vbh sinkne vss npn13G2 Nx=1 m=6
XRE7 sinkne vss vss rppd w=0.5u l=1.7u m=6

* Clock route to the five demultiplexers
XCWP outp vss cparasitic c=40f             ; 200 um
XCWN outn vss cparasitic c=40f             ; 200 um

.ends cml_div2
