* CTLE stage 1
.subckt ctle1 inp inn outp outn vbh vgn vcc vdd vss

* Load the collectors
XRLP vcc outn vss rsil w=3u l=73.96u              ; 175 ohm for about 5 dB of DC gain
XRLN vcc outp vss rsil w=3u l=73.96u

* Degenerate the input pair
XQ1 outn inp ep vss npn13G2 Nx=2                  ; 2.5 mA, within 10% of peak fT
XQ2 outp inn en vss npn13G2 Nx=2
XRS ep en vss rsil w=2u l=36.04u                  ; 130 ohm, linear to about 0.45 V differential
XCS ep en cap_cmim w=10.27u l=10.27u              ; 160 fF, fixed zero near 7.7 GHz

* Sink the tail currents
XQTP ep vbh tp vss npn13G2 Nx=1 m=25              ; 2.5 mA from 25 units
XRTP tp vss vss rppd w=0.5u l=1.69u m=25
XQTN en vbh tn vss npn13G2 Nx=1 m=25
XRTN tn vss vss rppd w=0.5u l=1.69u m=25

* Add the wiring to ctle2
XCWP outp vss cparasitic c=10f                    ; 50 um
XCWN outn vss cparasitic c=10f
.ends ctle1
