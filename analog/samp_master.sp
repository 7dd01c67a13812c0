* Sampler master latch with offset trim

.subckt samp_master dp dn ckp ckn qp qn t0 t1 t2 t3 t4 vbh vgn vcc vdd vss

* Load the outputs
XRL1 vcc qn vss rsil w=0.5u l=14.1u                      ; 208 ohm, 250 mV at 1.2 mA
XRL2 vcc qp vss rsil w=0.5u l=14.1u

* Track the data
* Each side is two Nx=1 instances in parallel. The kit draws one area mismatch per instance,
* whatever its size, so only parallel instances average it. One instance a side left the
* trimmed codes 6 codes rms apart, and offsets beyond the trim range.
XQ1 qn dp ea vss npn13G2 Nx=1                          ; smallest emitter, 0.3 mA each at balance
XQ1B qn dp ea vss npn13G2 Nx=1
XQ2 qp dn ea vss npn13G2 Nx=1
XQ2B qp dn ea vss npn13G2 Nx=1

* Neutralize the input pair
* Base-collector dummies cross the input pair, so the output swing couples equally into
* both inputs. Without them the output transition kicks the inputs toward the old state.
XQ1D qp dp dp vss npn13G2 Nx=1                         ; one dummy for each input instance
XQ1DB qp dp dp vss npn13G2 Nx=1
XQ2D qn dn dn vss npn13G2 Nx=1
XQ2DB qn dn dn vss npn13G2 Nx=1

* Regenerate and hold
XQ3 qn qp eb vss npn13G2 Nx=1                          ; two instances a side, as the input pair
XQ3B qn qp eb vss npn13G2 Nx=1
XQ4 qp qn eb vss npn13G2 Nx=1
XQ4B qp qn eb vss npn13G2 Nx=1

* Steer the tail, track while ckn is high
XQ5 ea ckn tail vss npn13G2 Nx=1
XQ6 eb ckp tail vss npn13G2 Nx=1

* Set the tail current
XMT tail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 mA from the 0.1 mA unit

* Make the trim unit, 7.7 uA
* The reference runs through rsil on purpose. Its current falls at hot and slow corners by about
* as much as the input pair's 2VT/I plus re rises, so the trim step holds over corners.
XQR ref1 vbh er vss npn13G2 Nx=1                       ; 0.1 mA at tt, as the bias unit
XRR er vss vss rsil w=0.5u l=72.9u                     ; 1 kohm
XMR2 ref1 ref1 vdd vdd sg13_lv_pmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; wide to leave XQR 0.5 V at ss_cold
XMR3 vgt ref1 vdd vdd sg13_lv_pmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR4 vgt vgt vss vss sg13_lv_nmos w=1u l=0.5u m=13 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; thirteen units share the reference, a larger unit for the paired input devices

* Weight the trim cells
XMC0 s0 vgt vss vss sg13_lv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC1 s1 vgt vss vss sg13_lv_nmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 s2 vgt vss vss sg13_lv_nmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3 s3 vgt vss vss sg13_lv_nmos w=1u l=0.5u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 s4 vgt vss vss sg13_lv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Balance code 0 with fixed cells
* Seventeen units on qn and eighteen on qp cancel the odd sum of the bit cells at code 0
* and keep each cascode at 130 uA or more at every code. With one unit, a cascode source
* drifted up to 1.46 V while the master switched after a jump to code -16.
XMFN sfn vgt vss vss sg13_lv_nmos w=1u l=0.5u m=17 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFP sfp vgt vss vss sg13_lv_nmos w=1u l=0.5u m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Invert the bits
XMI0N b0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI0P b0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N b1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P b1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N b2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P b2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N b3 t3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; twice the size for eight switch gates
XMI3P b3 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI4N b4 t4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; four times for sixteen, so a 100 ps input edge overshoots its output by under 60 mV at ff
XMI4P b4 t4 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Steer each cell to qn or qp
XMS0N tn t0 s0 vss sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0P tp b0 s0 vss sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1N tn t1 s1 vss sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1P tp b1 s1 vss sg13_lv_nmos w=1u l=0.13u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2N tn t2 s2 vss sg13_lv_nmos w=1u l=0.13u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2P tp b2 s2 vss sg13_lv_nmos w=1u l=0.13u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3N tn t3 s3 vss sg13_lv_nmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3P tp b3 s3 vss sg13_lv_nmos w=1u l=0.13u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFNS tn vdd sfn vss sg13_lv_nmos w=1u l=0.13u m=17 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFPS tp vdd sfp vss sg13_lv_nmos w=1u l=0.13u m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Steer the sign cell the other way, weight -16
XMS4N tn b4 s4 vss sg13_lv_nmos w=1u l=0.13u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4P tp t4 s4 vss sg13_lv_nmos w=1u l=0.13u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Shield the switches with hv cascodes
* The outputs sit near 2.5 V, so the cascodes hold every lv switch under 1.32 V.
XRG1 vcc vgc vss rhigh w=0.5u l=7.9u                   ; 26 kohm
XRG2 vgc vss vss rhigh w=0.5u l=22.8u                  ; 74 kohm, gates at 0.74 VCC
XMCN qn vgc tn vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; one unit to 0.2 mA within 0.4 V of Vgs
XMCP qp vgc tp vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

.ends samp_master
