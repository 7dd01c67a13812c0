* CML to CMOS converter

.subckt cml2cmos inp inn out vbh vgn vcc vdd vss

* Input pair
* It takes CML data or clock levels. A 130 mV drop above the tail source keeps its VCE under
* 1.6 V at ff with data levels, and the 180 mV drop in R0 does the same for the pair with clock levels.
XQ1 cn inp pairtop vss npn13G2 Nx=1        ; 0.4 mA
XQ2 cp inn pairtop vss npn13G2 Nx=1
XRS pairtop tailc vss rppd w=0.6u l=0.5u   ; 330 ohm, 130 mV
XQ3 tailc vbh taile vss npn13G2 Nx=1 m=4   ; 0.4 mA from the 0.1 mA unit
XRE taile vss vss rppd w=0.5u l=1.7u m=4

* Loads
XR0 vcc top vss rppd w=0.66u l=0.5u        ; 300 ohm, 180 mV
XR1 top cn vss rppd w=0.5u l=0.76u         ; 520 ohm, 200 mV swing
XR2 top cp vss rppd w=0.5u l=0.76u

* Taps into the 1.2 V domain
XRAP cn tp vss rppd w=0.5u l=25u           ; 13 kohm
XRBP tp vss vss rppd w=0.5u l=19u          ; 9.9 kohm, tap at 0.43 of the collector, near 0.95 V
XCAP cn tp cap_cmim w=5u l=5u              ; 38 fF passes most of each edge
XRAN cp tn vss rppd w=0.5u l=25u
XRBN tn vss vss rppd w=0.5u l=19u
XCAN cp tn cap_cmim w=5u l=5u

* Comparator
XM1 dn tn src vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; low overdrive
XM2 dp tp src vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 src vgn vss vss sg13_lv_nmos w=4u l=0.5u m=3
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 0.3 mA from the 0.1 mA unit
XM4 dn dn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; mirror load
XM5 dp dn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output inverters
XM6 mid dp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the comparator
XM7 mid dp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives a flip-flop or the divider input
XM9 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCW out vss cparasitic c=10f               ; 50 um

.ends cml2cmos
