* CTLE stage 2
.subckt ctle2 inp inn outp outn b0 b1 b2 vbh vgn vcc vdd vss

* Load the collectors
XRLP vcc outn vss rppd w=8u l=1.83u               ; 64 ohm, 8 GHz pole at ss, 0.15 V below VCC
XRLN vcc outp vss rppd w=8u l=1.83u

* Degenerate the pair
XQ1 outn inp ep vss npn13G2 Nx=4                  ; low re keeps the boosted gain up
XQ2 outp inn en vss npn13G2 Nx=4
XRS ep en vss rppd w=3u l=2.29u                   ; 210 ohm, 0.48 V at the tail current

* Sink the tail currents
XRCP ep cp vss rppd w=3u l=1.36u                  ; 130 ohm takes 0.3 V off the tail's VCE at ff
XQTP cp vbh tp vss npn13G2 Nx=1 m=23              ; 2.3 mA from 23 units
XRTP tp vss vss rppd w=0.5u l=1.69u m=23
XRCN en cn vss rppd w=3u l=1.36u
XQTN cn vbh tn vss npn13G2 Nx=1 m=23
XRTN tn vss vss rppd w=0.5u l=1.69u m=23

* Switch the boost capacitors
* Each switch sits between two bottom plates that rhigh holds near vss, so the
* 1.2 V BOOST bits drive the lv gates directly. The steps are large enough that the
* top codes over-equalize the channel at every corner.
XC0P ep p0 cap_cmim w=14.07u l=14.07u             ; 300 fF, one step
XC0N en n0 cap_cmim w=14.07u l=14.07u
XM0 p0 b0 n0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; 65 ohm, corner near 16 GHz
XR0P p0 plate vss rhigh w=0.5u l=10u              ; 27 kohm
XR0N n0 plate vss rhigh w=0.5u l=10u

XC1P ep p1 cap_cmim w=19.9u l=19.9u               ; 600 fF
XC1N en n1 cap_cmim w=19.9u l=19.9u
XM1 p1 b1 n1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XR1P p1 plate vss rhigh w=0.5u l=10u
XR1N n1 plate vss rhigh w=0.5u l=10u

XC2P ep p2 cap_cmim w=28.14u l=28.14u             ; 1.2 pF
XC2N en n2 cap_cmim w=28.14u l=28.14u
XM2 p2 b2 n2 vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XR2P p2 plate vss rhigh w=0.5u l=10u
XR2N n2 plate vss rhigh w=0.5u l=10u

* Hold the plates 0.13 V above vss
* In overload the emitters' common mode pulls the plates below vss, which put 1.29 V
* across an on switch at ff when they sat at vss.
XRPT vdd plate vss rhigh w=0.5u l=80u             ; 216 kohm
XRPB plate vss vss rhigh w=0.5u l=10u             ; 27 kohm
XCP plate vss cap_cmim w=18u l=18u                ; 0.5 pF

* Add the wiring to the sampler bank's trunk
XCWP outp vss cparasitic c=10f                    ; 50 um
XCWN outn vss cparasitic c=10f
.ends ctle2
