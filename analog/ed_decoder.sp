* Early-late decoder
.subckt ed_decoder dp dn ep en nextp nextn up down trans vbh vgn vcc vdd vss

* shift edge and data one VBE down
XQ1 vcc ep ep_low vss npn13G2 Nx=1     ; 0.1 mA follower, drives two bottom pairs
XQ2 vcc en en_low vss npn13G2 Nx=1     ; matches XQ1
XQ3 vcc dp dp_low vss npn13G2 Nx=1     ; 0.1 mA follower, drives one bottom pair
XQ4 vcc dn dn_low vss npn13G2 Nx=1     ; matches XQ3

* follower sources
* Each source collector sits 0.2 V below its follower output through 2 kohm,
* so that the source stays under 1.6 V VCE at ff.
XR1 ep_low c1 vss rppd w=0.5u l=3.66u  ; 2 kohm
XR2 en_low c2 vss rppd w=0.5u l=3.66u  ; 2 kohm
XR3 dp_low c3 vss rppd w=0.5u l=3.66u  ; 2 kohm
XR4 dn_low c4 vss rppd w=0.5u l=3.66u  ; 2 kohm
XQ5 c1 vbh s1 vss npn13G2 Nx=1         ; unit, 0.1 mA
XQ6 c2 vbh s2 vss npn13G2 Nx=1         ; unit
XQ7 c3 vbh s3 vss npn13G2 Nx=1         ; unit
XQ8 c4 vbh s4 vss npn13G2 Nx=1         ; unit
XR5 s1 vss vss rppd w=0.5u l=1.7u      ; 1 kohm unit degeneration
XR6 s2 vss vss rppd w=0.5u l=1.7u      ; 1 kohm
XR7 s3 vss vss rppd w=0.5u l=1.7u      ; 1 kohm
XR8 s4 vss vss rppd w=0.5u l=1.7u      ; 1 kohm

* half vote, up when the edge equals this bit
XQ9  a1 ep_low half1 vss npn13G2 Nx=1  ; 0.2 mA, half of the vote current
XQ10 a0 en_low half1 vss npn13G2 Nx=1  ; matches XQ9
XQ11 up dp a1 vss npn13G2 Nx=1         ; 0.2 mA in every top device
XQ12 down dn a1 vss npn13G2 Nx=1       ; matches XQ11
XQ13 down dp a0 vss npn13G2 Nx=1       ; matches XQ11
XQ14 up dn a0 vss npn13G2 Nx=1         ; matches XQ11
XM1 half1 vgn vss vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 units, 0.2 mA

* half vote, up when the edge differs from the next bit
XQ15 b1 ep_low half2 vss npn13G2 Nx=1  ; 0.2 mA, the other half
XQ16 b0 en_low half2 vss npn13G2 Nx=1  ; matches XQ15
XQ17 down nextp b1 vss npn13G2 Nx=1    ; matches XQ11
XQ18 up nextn b1 vss npn13G2 Nx=1      ; matches XQ11
XQ19 up nextp b0 vss npn13G2 Nx=1      ; matches XQ11
XQ20 down nextn b0 vss npn13G2 Nx=1    ; matches XQ11
XM2 half2 vgn vss vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches XM1

* transition current, dumped to vcc when the bits agree
XQ21 t1 dp_low full vss npn13G2 Nx=1   ; 0.4 mA, one whole vote current
XQ22 t0 dn_low full vss npn13G2 Nx=1   ; matches XQ21
XQ23 vcc nextp t1 vss npn13G2 Nx=1     ; 0.4 mA, below peak fT
XQ24 trans nextn t1 vss npn13G2 Nx=1   ; matches XQ23
XQ25 trans nextp t0 vss npn13G2 Nx=1   ; matches XQ23
XQ26 vcc nextn t0 vss npn13G2 Nx=1     ; matches XQ23
XM3 full vgn vss vss sg13_lv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4 units, 0.4 mA
.ends ed_decoder
