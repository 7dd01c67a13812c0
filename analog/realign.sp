* Realign latch
.subckt realign dp dn ckp ckn qp qn vbh vgn vcc vdd vss

* loads
XRP vcc qp vss rsil w=1u l=59.3u        ; 417 ohm, 250 mV at 0.6 mA
XRN vcc qn vss rsil w=1u l=59.3u        ; 417 ohm

* output delay
* The outputs are slowed on purpose. The comparators capture on the same clock
* edge that opens this latch, and their hold time is this latch's delay.
XCP qp vss cap_cmim w=5u l=5u           ; 38 fF
XCN qn vss cap_cmim w=5u l=5u           ; 38 fF

* track pair
XQ1 qn dp track vss npn13G2 Nx=1        ; 0.6 mA
XQ2 qp dn track vss npn13G2 Nx=1        ; matches XQ1

* hold pair
XQ3 qn qp hold vss npn13G2 Nx=1         ; same current as the track pair
XQ4 qp qn hold vss npn13G2 Nx=1         ; matches XQ3

* clock pair, transparent while ckp is high
XQ5 track ckp tail vss npn13G2 Nx=1     ; carries the whole tail
XQ6 hold ckn tail vss npn13G2 Nx=1      ; matches XQ5

* tail
XM1 tail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 6 units, 0.6 mA
.ends realign
