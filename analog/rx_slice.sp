* Receiver slice
.subckt rx_slice rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31
+ data32 data33 data34 data35 data36 data37 data38 data39 data40 data41 data42 data43 data44 data45 data46 data47 data48 data49 data50 data51 data52 data53 data54 data55 data56 data57 data58 data59 data60 data61 data62 data63
+ vote0 vote1 vote2 vote3 vote4 vote5 vote6 vote7 vote8 vote9 vote10 vote11 vote12 vote13 vote14 vote15
+ clk250 vcc vdd vss

* CML section down to the converters
Xcml rxp rxn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n iref mute b0 b1 b2
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 ckc vcc vdd vss rx_cml

* divider chain
Xdiv8 ckc ckd clk250 vdd vss cmos_div8

* 1:8 demultiplexers
* Stream 2k carries data sampler k of the earlier group of each 500 ps cycle and stream 2k+1
* of the later one, so output i of the demultiplexer on stream 2k+j is DATA[8i + 4j + k].
Xdm0 s0 ckd clk250 data0 data8 data16 data24 data32 data40 data48 data56 vdd vss cmos_demux8
Xdm1 s1 ckd clk250 data4 data12 data20 data28 data36 data44 data52 data60 vdd vss cmos_demux8
Xdm2 s2 ckd clk250 data1 data9 data17 data25 data33 data41 data49 data57 vdd vss cmos_demux8
Xdm3 s3 ckd clk250 data5 data13 data21 data29 data37 data45 data53 data61 vdd vss cmos_demux8
Xdm4 s4 ckd clk250 data2 data10 data18 data26 data34 data42 data50 data58 vdd vss cmos_demux8
Xdm5 s5 ckd clk250 data6 data14 data22 data30 data38 data46 data54 data62 vdd vss cmos_demux8
Xdm6 s6 ckd clk250 data3 data11 data19 data27 data35 data43 data51 data59 vdd vss cmos_demux8
Xdm7 s7 ckd clk250 data7 data15 data23 data31 data39 data47 data55 data63 vdd vss cmos_demux8

* The call streams carry the even and the odd groups.
Xdm8 s8 ckd clk250 vote0 vote2 vote4 vote6 vote8 vote10 vote12 vote14 vdd vss cmos_demux8
Xdm9 s9 ckd clk250 vote1 vote3 vote5 vote7 vote9 vote11 vote13 vote15 vdd vss cmos_demux8
.ends rx_slice
