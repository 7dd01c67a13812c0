* CML divide by two, behavioural view
.subckt cml_div2 ckp ckn outp outn vbh vgn vcc vdd vss
Xm sn sp ckp ckn mp mn vcc vss blatch pol=-1 offset=2m
Xs mp mn ckp ckn sp sn vcc vss blatch pol=1
Bp outp vss V = v(sp) - 0.85
Bn outn vss V = v(sn) - 0.85
.ends cml_div2
