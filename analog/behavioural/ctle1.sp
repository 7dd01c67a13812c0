* CTLE stage 1, behavioural view
.subckt ctle1 inp inn outp outn vbh vgn vcc vdd vss
* shelf: zero at 2.5 GHz, pole at 10 GHz, then a 20 GHz output pole
Ein a vss inp inn 1
R1 a b 300
C1 a b 212f
R2 b vss 100
Eg c vss b vss 1
Rp c d 100
Cp d vss 80f
Bp outp vss V = v(vcc) - 0.125 + 0.125*tanh(2.2*v(d)/0.25)
Bn outn vss V = v(vcc) - 0.125 - 0.125*tanh(2.2*v(d)/0.25)
Cinp inp vss 20f
Cinn inn vss 20f
.ends ctle1
