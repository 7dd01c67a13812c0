* Sampler slave latch

.subckt samp_slave dp dn ckp ckn qp qn vbh vgn vcc vdd vss

* Load the outputs
XRL1 vcc qn vss rsil w=0.5u l=14.1u                      ; 208 ohm, 250 mV at 1.2 mA
XRL2 vcc qp vss rsil w=0.5u l=14.1u

* Track the data
XQ1 qn dp ea vss npn13G2 Nx=1                          ; smallest emitter, 0.6 mA each at balance
XQ2 qp dn ea vss npn13G2 Nx=1

* Neutralize the input pair
* Base-collector dummies cross the input pair, so the output swing couples equally into
* both inputs. Without them the output transition kicks the inputs toward the old state.
XQ1D qp dp dp vss npn13G2 Nx=1
XQ2D qn dn dn vss npn13G2 Nx=1

* Regenerate and hold
XQ3 qn qp eb vss npn13G2 Nx=1
XQ4 qp qn eb vss npn13G2 Nx=1

* Steer the tail, track while ckp is high
XQ5 ea ckp tail vss npn13G2 Nx=1
XQ6 eb ckn tail vss npn13G2 Nx=1

* Set the tail current
XMT tail vgn vss vss sg13_lv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.2 mA from the 0.1 mA unit

.ends samp_slave
