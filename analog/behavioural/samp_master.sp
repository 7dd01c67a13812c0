* Sampler master latch, behavioural view
.subckt samp_master dp dn ckp ckn qp qn t0 t1 t2 t3 t4 vbh vgn vcc vdd vss
Bc code vss V = 1.5m*(-16*(v(t4) > 0.6) + 8*(v(t3) > 0.6) + 4*(v(t2) > 0.6) + 2*(v(t1) > 0.6) + (v(t0) > 0.6))
Bi ip vss V = v(dp) + v(code)
Xl ip dn ckp ckn qp qn vcc vss blatch pol=-1
Cp dp vss 8f
Cn dn vss 8f
.ends samp_master
