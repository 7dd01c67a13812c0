* Phase decision, behavioural view
.subckt phase_decision d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n ckp ckn r0p r0n r1p r1n callp calln vbh vgn vcc vdd vss
* realign
Xr0 d0p d0n ckp ckn r0p r0n vcc vss blatch pol=1
Xr1 d1p d1n ckp ckn r1p r1n vcc vss blatch pol=1
Xq0 e0p e0n ckp ckn q0p q0n vcc vss blatch pol=1
Xq1 e1p e1n ckp ckn q1p q1n vcc vss blatch pol=1
* signs
Ba0 a0 vss V = tanh((v(r0p) - v(r0n))/0.02)
Ba1 a1 vss V = tanh((v(r1p) - v(r1n))/0.02)
Ba2 a2 vss V = tanh((v(d2p) - v(d2n))/0.02)
Ba3 a3 vss V = tanh((v(d3p) - v(d3n))/0.02)
Ba4 a4 vss V = tanh((v(d0p) - v(d0n))/0.02)
Bb0 b0 vss V = tanh((v(q0p) - v(q0n))/0.02)
Bb1 b1 vss V = tanh((v(q1p) - v(q1n))/0.02)
Bb2 b2 vss V = tanh((v(e2p) - v(e2n))/0.02)
Bb3 b3 vss V = tanh((v(e3p) - v(e3n))/0.02)
* votes and transitions
Bv vote vss V = 0.5*((1 - v(a0)*v(a1))*(v(b0)*v(a0)) + (1 - v(a1)*v(a2))*(v(b1)*v(a1)) + (1 - v(a2)*v(a3))*(v(b2)*v(a2)) + (1 - v(a3)*v(a4))*(v(b3)*v(a3)))
Bt trans vss V = 0.5*((1 - v(a0)*v(a1)) + (1 - v(a1)*v(a2)) + (1 - v(a2)*v(a3)) + (1 - v(a3)*v(a4)))
* next call and its register
Bn nxp vss V = v(vote) > 0.5 ? 1 : (v(vote) < -0.5 ? -1 : (v(trans) < 0.5 ? -v(cs) : v(cs)))
Bm nxn vss V = -v(nxp)
Xm nxp nxn ckp ckn mp mn vcc vss blatch pol=-1
Xs mp mn ckp ckn callp calln vcc vss blatch pol=1
Bc cs vss V = tanh((v(callp) - v(calln))/0.02)
.ends phase_decision
