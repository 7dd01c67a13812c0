* CMOS divide-by-eight clock chain

.subckt cmos_div8 ck ckout clk250 vdd vss

* Count on the falling edge so that CLK250 rises between two shifts of the demultiplexers
XM1 ckn ck vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; three flip-flop clocks
XM2 ckn ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; narrow, switches near mid-supply at ss

* Synchronous three-bit counter
XF0 d0 ckn b0 vdd vss cmos_dff                ; divide by 2
XF1 d1 ckn b1 vdd vss cmos_dff                ; divide by 4
XF2 d2 ckn b2 vdd vss cmos_dff                ; divide by 8, CLK250

* Next state of bit 0
XM3 d0 b0 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; minimum logic
XM4 d0 b0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Next state of bit 1, b1 xor b0
XM5 b1n b1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6 b1n b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM7 b1 d0 d1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; pass b1 while b0 is low
XM8 b1 b0 d1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM9 b1n b0 d1 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; pass b1n while b0 is high
XM10 b1n d0 d1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Next state of bit 2, b2 xor (b1 and b0)
* Transmission gates pick b2 or its inverse, and a buffer restores the level before the
* second pair of gates. A NAND for the carry left the node between its series NMOS
* floating, and coupling pulled it to -0.3 V, which put 1.5 V across the upper device.
XM11 b2n b1 tog vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; b2n while b1 is high
XM12 b2n b1n tog vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM13 b2 b1n tog vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; b2 while b1 is low
XM14 b2 b1 tog vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM15 togn tog vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM16 togn tog vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM17 togb togn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM18 togb togn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM19 togb b0 d2 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; togb while b0 is high
XM20 togb d0 d2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM21 b2 d0 d2 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; b2 while b0 is low
XM22 b2 b0 d2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM23 b2n b2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM24 b2n b2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* CLK250 driver
XM25 clkn b2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; taper of three
XM26 clkn b2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM27 clk250 clkn vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  ; 100 fF route and ten loads
XM28 clk250 clkn vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* 2 GHz clock driver
* Both inverters on ck have a PMOS only 1.5 times the NMOS, as in cmos_demux8, to keep the
* duty cycle of the 2 GHz clock at ss.
XM29 ckbuf ck vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; taper of four
XM30 ckbuf ck vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u  ; narrow, switches near mid-supply at ss
XM31 ckout ckbuf vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; 100 fF route and ten loads
XM32 ckout ckbuf vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u

* Routes to the ten demultiplexers
XCWC ckout vss cparasitic c=100f      ; 500 um
XCWL clk250 vss cparasitic c=100f     ; 500 um

.ends cmos_div8
