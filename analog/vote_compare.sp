* Vote and transition comparators
.subckt vote_compare up down trans ckp ckn callp calln votep voten quietp quietn vbh vgn vcc vdd vss

* summing loads
XR1 vcc up vss rsil w=1u l=27.7u       ; 200 ohm, 80 mV for each vote
XR2 vcc down vss rsil w=1u l=27.7u     ; 200 ohm
XR3 vcc trans vss rsil w=1u l=27.7u    ; 200 ohm, 80 mV for each transition
XR4 vcc ref vss rsil w=1u l=27.7u      ; matches the transition load

* half a vote current into the reference
* The 1 kohm collector resistors here keep each source under 1.6 V VCE at ff.
XQ1 ref vcc r1 vss npn13G2 Nx=1        ; cascode at the level of a decoder top device
XR5 r1 c1 vss rppd w=0.5u l=1.7u       ; 1 kohm, drops 0.2 V
XQ2 c1 vbh s1 vss npn13G2 Nx=1 m=2     ; two units, 0.2 mA
XR6 s1 vss vss rppd w=0.5u l=1.7u m=2  ; 1 kohm unit degeneration

* hysteresis of half a vote toward the last call
* The call reaches this pair through a 50 ps low-pass, so that a new call
* cannot reach the vote node before the comparators have captured.
XR13 callp hold_p vss rppd w=0.5u l=3.66u     ; 2 kohm
XR14 calln hold_n vss rppd w=0.5u l=3.66u     ; 2 kohm
XC1 hold_p vss cap_cmim w=3.5u l=3.5u         ; 19 fF
XC2 hold_n vss cap_cmim w=3.5u l=3.5u         ; 19 fF
XQ3 up hold_p h vss npn13G2 Nx=1       ; 0.2 mA
XQ4 down hold_n h vss npn13G2 Nx=1     ; matches XQ3
XR7 h c2 vss rppd w=0.5u l=1.7u        ; 1 kohm, drops 0.2 V
XQ5 c2 vbh s2 vss npn13G2 Nx=1 m=2     ; two units, 0.2 mA
XR8 s2 vss vss rppd w=0.5u l=1.7u m=2  ; 1 kohm unit degeneration

* vote comparator, tracks while ckp is low
XR9 vcc votep vss rsil w=1u l=28.9u    ; 208 ohm, 250 mV at 1.2 mA
XR10 vcc voten vss rsil w=1u l=28.9u   ; 208 ohm
XQ6 voten down vtrack vss npn13G2 Nx=1 ; 1.2 mA is near peak fT for one emitter
XQ7 votep up vtrack vss npn13G2 Nx=1   ; matches XQ6
XQ8 voten votep vhold vss npn13G2 Nx=1 ; same current as the track pair
XQ9 votep voten vhold vss npn13G2 Nx=1 ; matches XQ8
XQ10 vtrack ckn vtail vss npn13G2 Nx=1 ; carries the whole tail
XQ11 vhold ckp vtail vss npn13G2 Nx=1  ; matches XQ10
XM1 vtail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 12 units, 1.2 mA

* no-transition comparator, tracks while ckp is low
XR11 vcc quietp vss rsil w=1u l=28.9u  ; 208 ohm, 250 mV at 1.2 mA
XR12 vcc quietn vss rsil w=1u l=28.9u  ; 208 ohm
XQ12 quietn trans qtrack vss npn13G2 Nx=1   ; as the vote comparator
XQ13 quietp ref qtrack vss npn13G2 Nx=1     ; matches XQ12
XQ14 quietn quietp qhold vss npn13G2 Nx=1   ; matches XQ12
XQ15 quietp quietn qhold vss npn13G2 Nx=1   ; matches XQ12
XQ16 qtrack ckn qtail vss npn13G2 Nx=1      ; carries the whole tail
XQ17 qhold ckp qtail vss npn13G2 Nx=1       ; matches XQ16
XM2 qtail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 12 units, 1.2 mA
.ends vote_compare
