* CML to CMOS converter, behavioural view
.subckt cml2cmos inp inn out vbh vgn vcc vdd vss
Bx x vss V = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn))/0.02))
Rx x out 200
Cx out vss 20f
.ends cml2cmos
