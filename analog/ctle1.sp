* CTLE stage 1
.subckt ctle1 inp inn outp outn vbh vgn vcc vdd vss

* Load the collectors
* rppd holds I x R within 11% over the corners, where rsil moved it by 42% at ss.
XRLP vcc outn vss rppd w=6u l=1.93u               ; 94 ohm, 0.14 V drop keeps ctle2 below 1.6 V VCE
XRLN vcc outp vss rppd w=6u l=1.93u

* Degenerate the input pair
XQ1 outn inp ep vss npn13G2 Nx=1                  ; Nx=1 keeps the pad capacitance down
XQ2 outp inn en vss npn13G2 Nx=1
XRS ep en vss rppd w=3u l=4.48u                   ; 400 ohm, 0.6 V at the tail current keeps 0.8 Vppd linear
XCS ep en cap_cmim w=7.96u l=7.96u                ; 96 fF, fixed zero near 4 GHz

* Sink the tail currents
XRCP ep cp vss rppd w=4u l=1.1u                   ; 80 ohm takes 0.12 V off the tail's VCE at ff
XQTP cp vbh tp vss npn13G2 Nx=1 m=15              ; 1.5 mA from 15 units
XRTP tp vss vss rppd w=0.5u l=1.69u m=15
XRCN en cn vss rppd w=4u l=1.1u
XQTN cn vbh tn vss npn13G2 Nx=1 m=15
XRTN tn vss vss rppd w=0.5u l=1.69u m=15

* Add the wiring to ctle2
XCWP outp vss cparasitic c=10f                    ; 50 um
XCWN outn vss cparasitic c=10f
.ends ctle1
