* Sampler clock buffer

.subckt clk_buf inp inn outp outn vbh vgn vcc vdd vss

* Switch the input pair
XQ1 c1 inp e vss npn13G2 Nx=1                          ; 0.5 mA, switches fully on 300 mV
XQ2 c2 inn e vss npn13G2 Nx=1
XRL1 vcc c1 vss rsil w=0.5u l=35.8u                    ; 500 ohm, 250 mV at 0.5 mA
XRL2 vcc c2 vss rsil w=0.5u l=35.8u

* Bias the tail
XRT e t vss rppd w=1u l=1.28u                          ; 400 ohm, keeps the tail VCE under 1.6 V at ff
XQT t vbh et vss npn13G2 Nx=1 m=5                      ; 0.5 mA from the 0.1 mA unit
XRET et vss vss rppd w=0.5u l=1.7u m=5

* Shift down to clock level
XQ3 vcc c2 outp vss npn13G2 Nx=1                       ; 0.5 mA into two latch clock pairs
XQ4 vcc c1 outn vss npn13G2 Nx=1
XRF1 outp f1 vss rppd w=1u l=1.28u                     ; 400 ohm, keeps the source VCE under 1.6 V at ff
XRF2 outn f2 vss rppd w=1u l=1.28u
XQF1 f1 vbh ef1 vss npn13G2 Nx=1 m=5                   ; 0.5 mA each
XQF2 f2 vbh ef2 vss npn13G2 Nx=1 m=5
XREF1 ef1 vss vss rppd w=0.5u l=1.7u m=5
XREF2 ef2 vss vss rppd w=0.5u l=1.7u m=5

.ends clk_buf
