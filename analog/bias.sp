* Front-end bias
.subckt bias iref vbh vgn vcm vcc vss

* Close the vbh loop
XQ1 q1c vbh e1 vss npn13G2 Nx=1                   ; unit device, IREF sets 0.1 mA
XR1 e1 vss vss rppd w=0.5u l=1.69u                ; 1 kohm unit emitter resistor
XRC iref q1c vss rppd w=0.5u l=7.6u               ; 4 kohm holds Q1 below 1.6 V VCE
XQ2 q2c iref vbh vss npn13G2 Nx=1                 ; beta helper for the base current of every tail
XQ4 vcc vcc q2c vss npn13G2 Nx=1                  ; diode holds Q2 below 1.6 V VCE at ff
XR2 vbh vss vss rppd w=0.5u l=7.6u                ; 4 kohm, 0.22 mA keeps the helper fast
XC1 vbh vss cap_cmim w=20u l=20u                  ; 0.6 pF on the vbh line

* Mirror a unit into the vgn diode
XQ3 p3 vbh e3 vss npn13G2 Nx=1                    ; unit sink, 0.1 mA
XR3 e3 vss vss rppd w=0.5u l=1.69u
XM2 p3 p3 vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u    ; 1 um length for mirror accuracy
XM3 vgn p3 vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=21.36u pd=20.76u
XM1 vgn vgn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; the vgn unit device
XC2 vgn vss cap_cmim w=20u l=20u                  ; 0.6 pF on the vgn line

* Drop vcm below VCC
* The pads sit 0.37 V below VCC, so the ctle1 pair that turns off keeps its collector
* within 1.6 V of its emitter when the pads swing 400 mV apart.
XR4 vcc vcm vss rppd w=2u l=2.62u                 ; 375 ohm, 0.37 V at 1 mA
XR5 vcm n5 vss rppd w=2u l=7.42u                  ; 1 kohm holds the sink below 1.6 V VCE at ff
XQ5 n5 vbh e5 vss npn13G2 Nx=1 m=10               ; 1 mA sink
XR6 e5 vss vss rppd w=0.5u l=1.69u m=10
.ends bias
