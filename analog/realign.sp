* Realign flip-flop
.subckt realign dp dn ckp ckn qp qn vbh vgn vcc vdd vss

* master loads
XRMP vcc mp vss rsil w=1u l=59.3u       ; 417 ohm, 250 mV at 0.6 mA
XRMN vcc mn vss rsil w=1u l=59.3u       ; 417 ohm
XCMP mp vss cparasitic c=4f             ; 20 um to the slave
XCMN mn vss cparasitic c=4f             ; 20 um

* master, transparent while ckp is high
XQ1 mn dp mtrack vss npn13G2 Nx=1       ; 0.6 mA
XQ2 mp dn mtrack vss npn13G2 Nx=1       ; matches XQ1
XQ3 mn mp mhold vss npn13G2 Nx=1        ; same current as the track pair
XQ4 mp mn mhold vss npn13G2 Nx=1        ; matches XQ3
XQ5 mtrack ckp mtail vss npn13G2 Nx=1   ; carries the whole tail
XQ6 mhold ckn mtail vss npn13G2 Nx=1    ; matches XQ5
XM1 mtail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 6 units, 0.6 mA

* slave loads
XRP vcc qp vss rsil w=1u l=59.3u        ; 417 ohm, 250 mV at 0.6 mA
XRN vcc qn vss rsil w=1u l=59.3u        ; 417 ohm

* slave, transparent while ckp is low
XQ7 qn mp strack vss npn13G2 Nx=1       ; 0.6 mA
XQ8 qp mn strack vss npn13G2 Nx=1       ; matches XQ7
XQ9 qn qp shold vss npn13G2 Nx=1        ; same current as the track pair
XQ10 qp qn shold vss npn13G2 Nx=1       ; matches XQ9
XQ11 strack ckn stail vss npn13G2 Nx=1  ; carries the whole tail
XQ12 shold ckp stail vss npn13G2 Nx=1   ; matches XQ11
XM2 stail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 6 units, 0.6 mA
.ends realign
