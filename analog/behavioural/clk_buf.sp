* Clock buffer, behavioural view
.subckt clk_buf inp inn outp outn vbh vgn vcc vdd vss
Bx x vss V = tanh((v(inp)-v(inn))/0.08)
Rx x y 100
Cx y vss 60f
Bp outp vss V = v(vcc) - 0.85 - 0.125 + 0.125*v(y)
Bn outn vss V = v(vcc) - 0.85 - 0.125 - 0.125*v(y)
.ends clk_buf
