* CML 1:2 demux, behavioural view
.subckt cml_demux2 dp dn ckp ckn q0p q0n q1p q1n vbh vgn vcc vdd vss
* later bit: master-slave on the rising edge
Xa1 dp dn ckp ckn ap an vcc vss blatch pol=-1
Xa2 ap an ckp ckn q1p q1n vcc vss blatch pol=1
* earlier bit: master-slave-master, taken on the falling edge and held to the rising one
Xb1 dp dn ckp ckn bp bn vcc vss blatch pol=1
Xb2 bp bn ckp ckn cp cn vcc vss blatch pol=-1
Xb3 cp cn ckp ckn q0p q0n vcc vss blatch pol=1
.ends cml_demux2
