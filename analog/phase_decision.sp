* Phase decision
.subckt phase_decision d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n
+ ckp ckn r0p r0n r1p r1n callp calln vbh vgn vcc vdd vss

* realign the first half of the group
XRD0 d0p d0n ckp ckn r0p r0n vbh vgn vcc vdd vss realign
XRD1 d1p d1n ckp ckn r1p r1n vbh vgn vcc vdd vss realign
XRE0 e0p e0n ckp ckn s0p s0n vbh vgn vcc vdd vss realign
XRE1 e1p e1n ckp ckn s1p s1n vbh vgn vcc vdd vss realign

* decoders, the last one on the direct D0 of the next group
XD0 r0p r0n s0p s0n r1p r1n up down trans vbh vgn vcc vdd vss ed_decoder
XD1 r1p r1n s1p s1n d2p d2n up down trans vbh vgn vcc vdd vss ed_decoder
XD2 d2p d2n e2p e2n d3p d3n up down trans vbh vgn vcc vdd vss ed_decoder
XD3 d3p d3n e3p e3n d0p d0n up down trans vbh vgn vcc vdd vss ed_decoder

* comparators and call register
XC up down trans ckp ckn callp calln votep voten quietp quietn vbh vgn vcc vdd vss vote_compare
XT votep voten quietp quietn ckp ckn callp calln vbh vgn vcc vdd vss vote_toggle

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
XW12 ckp vss cparasitic c=30f          ; 150 um to seven clock pairs
XW13 ckn vss cparasitic c=30f          ; 150 um
XW14 votep vss cparasitic c=6f         ; 30 um
XW15 voten vss cparasitic c=6f         ; 30 um
XW16 quietp vss cparasitic c=6f        ; 30 um
XW17 quietn vss cparasitic c=6f        ; 30 um
XW18 callp vss cparasitic c=10f        ; 50 um back to the hysteresis pair
XW19 calln vss cparasitic c=10f        ; 50 um
.ends phase_decision
