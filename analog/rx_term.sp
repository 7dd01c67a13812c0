* Line termination and mute
.subckt rx_term rxp rxn vcm mute vcc vdd vss

* Place the bond pads
* The kit's bondpad model is empty, so the pad capacitance is an estimate.
XPADP rxp bondpad
XPADN rxn bondpad
XCPP rxp vss cparasitic c=30f                     ; 80 um pad on TopMetal2 over substrate
XCPN rxn vss cparasitic c=30f

* Add the pad wiring
XCWP rxp vss cparasitic c=20f                     ; 100 um to the ESD and ctle1
XCWN rxn vss cparasitic c=20f

* Clamp the pads
XDUP vcc rxp vss diodevdd_2kv
XDDP vcc rxp vss diodevss_2kv
XDUN vcc rxn vss diodevdd_2kv
XDDN vcc rxn vss diodevss_2kv

* Terminate to vcm
XRTP rxp vcm vss rsil w=3u l=20.21u               ; 50 ohm, 3 um wide for the line current
XRTN rxn vcm vss rsil w=3u l=20.21u
XCM vcm vss cap_cmim w=40u l=40u                  ; 2.4 pF holds vcm against the line's common mode

* Short the pads on MUTE
* The pads sit near VCC - 0.37 V, so only an hv PMOS with its gate at vss
* turns on. Its nwell is tied to vcm to remove the body effect, and its width
* is capped by the pad capacitance budget.
XMS rxp switch_gate rxn vcm sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u   ; 33 ohm at tt, 0.32 fF/um

* Shift MUTE to the VCC domain
XMI1 mute_b mute vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 mute_b mute vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 switch_gate mute vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; overpowers XMP1 at 1.14 V gate drive
XMN2 switch_gate_b mute_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 switch_gate switch_gate_b vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak latch
XMP2 switch_gate_b switch_gate vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rx_term
