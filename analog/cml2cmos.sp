* CML to CMOS converter

.subckt cml2cmos inp inn out vbh vgn vcc vdd vss

* Input pair
* It takes CML data or clock levels. A 180 mV drop above the tail source keeps its VCE under
* 1.6 V with data levels at 2.625 V and 105 C, and leaves it 0.29 V with clock levels at ss_cold.
XQ1 cn inp pairtop vss npn13G2 Nx=1        ; 0.4 mA
XQ2 cp inn pairtop vss npn13G2 Nx=1
XRS pairtop tailc vss rppd w=0.5u l=0.65u  ; 450 ohm, 180 mV
XQ3 tailc vbh taile vss npn13G2 Nx=1 m=4   ; 0.4 mA from the 0.1 mA unit
XRE taile vss vss rppd w=0.5u l=1.7u m=4

* Fold into the 1.2 V domain
* Each collector node carries 0.4 mA from VCC and hands what its HBT leaves to an hv PMOS
* common gate, whose drain current alone crosses into the 1.2 V side. No level of the
* comparator then depends on VCC.
XRN vcc cn vss rppd w=0.5u l=5.2u m=4      ; 700 ohm, 0.28 V at 0.4 mA keeps the HBTs out of saturation
XRP vcc cp vss rppd w=0.5u l=5.2u m=4
XMN fn vbp cn vcc sg13_hv_pmos w=10u l=0.45u ng=2 m=4   ; 0.4 to 0.15 mA as its HBT switches
XMP fp vbp cp vcc sg13_hv_pmos w=10u l=0.45u ng=2 m=4

* Cascode gate
* One quarter of a fold branch, at the 0.1 mA unit, so vbp follows VCC and the fold current
* does not.
XRR vcc rr vss rppd w=0.5u l=5.2u          ; 2.8 kohm
XMR vbp vbp rr vcc sg13_hv_pmos w=10u l=0.45u ng=2
XQR vbp vbh rre vss npn13G2 Nx=1           ; 0.1 mA
XRRE rre vss vss rppd w=0.5u l=1.7u

* Current comparator
XM1 fn fn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; small diodes, so each copy gains 2
XM2 fp fp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 pd fp vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 pd pd vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; sets the high time's drift from ss to ss_cold
XM5 dp pd vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; sources twice the fp current
XM6 dp fn vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; sinks twice the fn current

* Output inverters
* The first threshold sits low, because dp rises through one mirror more than it falls.
* Keep the clock high for 210 to 225 ps at ss and ss_cold, as the CMOS chain needs: it
* failed the demux bench with 206 and 231 ps at ss_cold and 230 ps at ss
* (doc/notes/demux-skewed-supplies.rst).
XM7 mid dp vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 mid dp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives a flip-flop or the divider input
XM10 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCW out vss cparasitic c=10f               ; 50 um

.ends cml2cmos
