* Call register and toggle
.subckt vote_toggle votep voten quietp quietn ckp ckn callp calln vbh vgn vcc vdd vss

* shift the flag one VBE down
XQ1 vcc quietp quiet_low_p vss npn13G2 Nx=1   ; 0.1 mA follower
XQ2 vcc quietn quiet_low_n vss npn13G2 Nx=1   ; matches XQ1
XR1 quiet_low_p c1 vss rppd w=0.5u l=3.66u    ; 2 kohm keeps the source under 1.6 V VCE
XR2 quiet_low_n c2 vss rppd w=0.5u l=3.66u    ; 2 kohm
XQ3 c1 vbh s1 vss npn13G2 Nx=1                ; unit, 0.1 mA
XQ4 c2 vbh s2 vss npn13G2 Nx=1                ; unit
XR3 s1 vss vss rppd w=0.5u l=1.7u             ; 1 kohm unit degeneration
XR4 s2 vss vss rppd w=0.5u l=1.7u             ; 1 kohm

* toggle, inverts the vote in a group without transitions
XR5 vcc nextp vss rsil w=1u l=59.3u           ; 417 ohm, 250 mV at 0.6 mA
XR6 vcc nextn vss rsil w=1u l=59.3u           ; 417 ohm
XQ5 flip quiet_low_p xtail vss npn13G2 Nx=1   ; 0.6 mA
XQ6 keep quiet_low_n xtail vss npn13G2 Nx=1   ; matches XQ5
XQ7 nextp votep flip vss npn13G2 Nx=1         ; 0.6 mA
XQ8 nextn voten flip vss npn13G2 Nx=1         ; matches XQ7
XQ9 nextn votep keep vss npn13G2 Nx=1         ; matches XQ7
XQ10 nextp voten keep vss npn13G2 Nx=1        ; matches XQ7
* The gate outputs are slowed on purpose, so that the call latch keeps its hold
* time when the comparators open on the same edge that closes it.
XC1 nextp vss cap_cmim w=8u l=8u              ; 97 fF
XC2 nextn vss cap_cmim w=8u l=8u              ; 97 fF
XM1 xtail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 6 units, 0.6 mA

* call latch, tracks while ckp is high
XR7 vcc callp vss rsil w=1u l=28.9u           ; 208 ohm, 250 mV at 1.2 mA
XR8 vcc calln vss rsil w=1u l=28.9u           ; 208 ohm
XQ11 calln nextp ctrack vss npn13G2 Nx=1      ; 1.2 mA is near peak fT for one emitter
XQ12 callp nextn ctrack vss npn13G2 Nx=1      ; matches XQ11
XQ13 calln callp chold vss npn13G2 Nx=1       ; same current as the track pair
XQ14 callp calln chold vss npn13G2 Nx=1       ; matches XQ13
XQ15 ctrack ckp ctail vss npn13G2 Nx=1        ; carries the whole tail
XQ16 chold ckn ctail vss npn13G2 Nx=1         ; matches XQ15
XM2 ctail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 12 units, 1.2 mA
.ends vote_toggle
