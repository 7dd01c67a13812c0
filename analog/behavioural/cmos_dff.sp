* CMOS flip-flop, behavioural view
.subckt cmos_dff d ck q vdd vss
Bd dd vss V = v(d) - v(vdd)/2
Bk kk vss V = v(ck) - v(vdd)/2
Xm dd vss kk vss m1 m2 vcc1 vss blatch pol=-1
Xs m1 m2 kk vss s1 s2 vcc1 vss blatch pol=1
Vref vcc1 vss 0.25
Bq q vss V = v(vdd)*(0.5 + 0.5*tanh((v(s1) - v(s2))/0.02))
.ends cmos_dff
