* CML latch, behavioural primitive
.subckt blatch dp dn ckp ckn qp qn vcc vss pol=1 offset=0
Bw w vss V = 0.5*(1 + tanh(pol*(v(ckp) - v(ckn))/0.03))
Bs vss s I = 1.25m*(v(w)*(tanh((v(dp) - v(dn) + offset)/0.015) - v(s)) + (1 - v(w))*(tanh(3*v(s)) - v(s)))
Cs s vss 10f
Bp qp vss V = v(vcc) - 0.125 + 0.125*v(s)
Bn qn vss V = v(vcc) - 0.125 - 0.125*v(s)
.ends blatch
