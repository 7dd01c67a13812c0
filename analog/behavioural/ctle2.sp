* CTLE stage 2, behavioural view
.subckt ctle2 inp inn outp outn b0 b1 b2 vbh vgn vcc vdd vss
* shelf whose low-frequency gain falls with the boost code
Ein a vss inp inn 1
R1 a b r = '100 + 60*(4*(v(b2)>0.6) + 2*(v(b1)>0.6) + (v(b0)>0.6))'
C1 a b 400f
R2 b vss 100
Eg c vss b vss 1
Rp c d 100
Cp d vss 80f
Bp outp vss V = v(vcc) - 0.125 + 0.125*tanh(3*v(d)/0.25)
Bn outn vss V = v(vcc) - 0.125 - 0.125*tanh(3*v(d)/0.25)
.ends ctle2
