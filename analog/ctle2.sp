* CTLE stage 2
.subckt ctle2 inp inn outp outn b0 b1 b2 vbh vgn vcc vdd vss

* Load the collectors
XRLP vcc outn vss rsil w=3u l=26.23u              ; 64 ohm, 8 GHz pole at ss
XRLN vcc outp vss rsil w=3u l=26.23u

* Degenerate the pair
XQ1 outn inp ep vss npn13G2 Nx=4                  ; low re keeps the boosted gain up
XQ2 outp inn en vss npn13G2 Nx=4
XRS ep en vss rsil w=2u l=59.01u                  ; 210 ohm sets the boost range

* Sink the tail currents
XQTP ep vbh tp vss npn13G2 Nx=1 m=23              ; 2.3 mA from 23 units
XRTP tp vss vss rppd w=0.5u l=1.69u m=23
XQTN en vbh tn vss npn13G2 Nx=1 m=23
XRTN tn vss vss rppd w=0.5u l=1.69u m=23

* Switch the boost capacitors
* Each switch sits between two bottom plates that rhigh holds at vss, so the
* 1.2 V BOOST bits drive the lv gates directly.
XC0P ep p0 cap_cmim w=7.75u l=7.75u               ; 90 fF, one step
XC0N en n0 cap_cmim w=7.75u l=7.75u
XM0 p0 b0 n0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; 65 ohm, corner above 40 GHz
XR0P p0 vss vss rhigh w=0.5u l=10u                ; 27 kohm
XR0N n0 vss vss rhigh w=0.5u l=10u

XC1P ep p1 cap_cmim w=10.95u l=10.95u             ; 180 fF
XC1N en n1 cap_cmim w=10.95u l=10.95u
XM1 p1 b1 n1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XR1P p1 vss vss rhigh w=0.5u l=10u
XR1N n1 vss vss rhigh w=0.5u l=10u

XC2P ep p2 cap_cmim w=15.5u l=15.5u               ; 360 fF
XC2N en n2 cap_cmim w=15.5u l=15.5u
XM2 p2 b2 n2 vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XR2P p2 vss vss rhigh w=0.5u l=10u
XR2N n2 vss vss rhigh w=0.5u l=10u

* Add the wiring to the eight samplers
XCWP outp vss cparasitic c=60f                    ; 300 um
XCWN outn vss cparasitic c=60f
.ends ctle2
