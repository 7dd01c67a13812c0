* Realign latch, behavioural view
.subckt realign dp dn ckp ckn qp qn vbh vgn vcc vdd vss
Xl dp dn ckp ckn qp qn vcc vss blatch pol=1
.ends realign
