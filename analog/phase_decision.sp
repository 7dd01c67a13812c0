* Phase decision
.subckt phase_decision d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n
+ realign_ckp realign_ckn compare_ckp compare_ckn call_ckp call_ckn
+ r0p r0n r1p r1n callp calln vbh vgn vcc vdd vss

* realign the first half of the group
* The flip-flops capture on the falling edge of pair 2 (187.5 ps) and hold until 437.5 ps,
* so the first input that changes after the comparators capture at 343.75 ps is the
* direct D2, 31.25 ps plus tcq later. Latches on pair 3 reopened on the capturing edge.
XRD0 d0p d0n realign_ckp realign_ckn r0p r0n vbh vgn vcc vdd vss realign
XRD1 d1p d1n realign_ckp realign_ckn r1p r1n vbh vgn vcc vdd vss realign
XRE0 e0p e0n realign_ckp realign_ckn s0p s0n vbh vgn vcc vdd vss realign
XRE1 e1p e1n realign_ckp realign_ckn s1p s1n vbh vgn vcc vdd vss realign

* decoders, the last one on the direct D0 of the next group
XD0 r0p r0n s0p s0n r1p r1n up down trans vbh vgn vcc vdd vss ed_decoder
XD1 r1p r1n s1p s1n d2p d2n up down trans vbh vgn vcc vdd vss ed_decoder
XD2 d2p d2n e2p e2n d3p d3n up down trans vbh vgn vcc vdd vss ed_decoder
XD3 d3p d3n e3p e3n d0p d0n up down trans vbh vgn vcc vdd vss ed_decoder

* comparators and call register
XC up down trans compare_ckp compare_ckn callp calln votep voten quietp quietn vbh vgn vcc vdd vss vote_compare
XT votep voten quietp quietn call_ckp call_ckn callp calln vbh vgn vcc vdd vss vote_toggle

* wire loads
XW1 up vss cparasitic c=20f            ; 100 um along the decoders
XW2 down vss cparasitic c=20f          ; 100 um
XW3 trans vss cparasitic c=20f         ; 100 um
XW4 r0p vss cparasitic c=12f           ; 60 um to two decoders
XW5 r0n vss cparasitic c=12f           ; 60 um
XW6 r1p vss cparasitic c=12f           ; 60 um
XW7 r1n vss cparasitic c=12f           ; 60 um
XW8 s0p vss cparasitic c=8f            ; 40 um
XW9 s0n vss cparasitic c=8f            ; 40 um
XW10 s1p vss cparasitic c=8f           ; 40 um
XW11 s1n vss cparasitic c=8f           ; 40 um
XW12 realign_ckp vss cparasitic c=30f  ; 150 um to eight clock pairs
XW13 realign_ckn vss cparasitic c=30f  ; 150 um
XW14 compare_ckp vss cparasitic c=10f  ; 50 um to two clock pairs
XW15 compare_ckn vss cparasitic c=10f  ; 50 um
XW16 call_ckp vss cparasitic c=6f      ; 30 um to one clock pair
XW17 call_ckn vss cparasitic c=6f      ; 30 um
XW18 votep vss cparasitic c=6f         ; 30 um
XW19 voten vss cparasitic c=6f         ; 30 um
XW20 quietp vss cparasitic c=6f        ; 30 um
XW21 quietn vss cparasitic c=6f        ; 30 um
XW22 callp vss cparasitic c=10f        ; 50 um back to the hysteresis pair
XW23 calln vss cparasitic c=10f        ; 50 um

* sampler outputs
XW24 d0p vss cparasitic c=20f          ; 100 um from the sampler bank
XW25 d0n vss cparasitic c=20f          ; 100 um
XW26 d1p vss cparasitic c=20f          ; 100 um
XW27 d1n vss cparasitic c=20f          ; 100 um
XW28 d2p vss cparasitic c=20f          ; 100 um
XW29 d2n vss cparasitic c=20f          ; 100 um
XW30 d3p vss cparasitic c=20f          ; 100 um
XW31 d3n vss cparasitic c=20f          ; 100 um
XW32 e0p vss cparasitic c=20f          ; 100 um
XW33 e0n vss cparasitic c=20f          ; 100 um
XW34 e1p vss cparasitic c=20f          ; 100 um
XW35 e1n vss cparasitic c=20f          ; 100 um
XW36 e2p vss cparasitic c=20f          ; 100 um
XW37 e2n vss cparasitic c=20f          ; 100 um
XW38 e3p vss cparasitic c=20f          ; 100 um
XW39 e3n vss cparasitic c=20f          ; 100 um
.ends phase_decision
