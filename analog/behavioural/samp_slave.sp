* Sampler slave latch, behavioural view
.subckt samp_slave dp dn ckp ckn qp qn vbh vgn vcc vdd vss
Xl dp dn ckp ckn qp qn vcc vss blatch pol=1
.ends samp_slave
