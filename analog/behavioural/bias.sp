* Bias, behavioural view
.subckt bias iref vbh vgn vcm vcc vss
Rref iref vss 6k
Bbh vbh vss V = 0.92
Bgn vgn vss V = 0.55
Bcm vcm vss V = v(vcc) - 0.8
.ends bias
