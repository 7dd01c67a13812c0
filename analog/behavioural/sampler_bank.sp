* Sampler bank, structural view for the behavioural lane
.subckt sampler_bank inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14 t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ d0p d0n d1p d1n d2p d2n d3p d3n e0p e0n e1p e1n e2p e2n e3p e3n vbh vgn vcc vdd vss
Xk0 ck0p ck0n k0p k0n vbh vgn vcc vdd vss clk_buf
Xk1 ck1p ck1n k1p k1n vbh vgn vcc vdd vss clk_buf
Xk2 ck2p ck2n k2p k2n vbh vgn vcc vdd vss clk_buf
Xk3 ck3p ck3n k3p k3n vbh vgn vcc vdd vss clk_buf
Xk4 ck0n ck0p k4p k4n vbh vgn vcc vdd vss clk_buf
Xk5 ck1n ck1p k5p k5n vbh vgn vcc vdd vss clk_buf
Xk6 ck2n ck2p k6p k6n vbh vgn vcc vdd vss clk_buf
Xk7 ck3n ck3p k7p k7n vbh vgn vcc vdd vss clk_buf
Xm0 inp inn k0p k0n m0p m0n t00 t01 t02 t03 t04 vbh vgn vcc vdd vss samp_master
Xm1 inp inn k1p k1n m1p m1n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
Xm2 inp inn k2p k2n m2p m2n t10 t11 t12 t13 t14 vbh vgn vcc vdd vss samp_master
Xm3 inp inn k3p k3n m3p m3n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
Xm4 inp inn k4p k4n m4p m4n t20 t21 t22 t23 t24 vbh vgn vcc vdd vss samp_master
Xm5 inp inn k5p k5n m5p m5n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
Xm6 inp inn k6p k6n m6p m6n t30 t31 t32 t33 t34 vbh vgn vcc vdd vss samp_master
Xm7 inp inn k7p k7n m7p m7n vss vss vss vss vss vbh vgn vcc vdd vss samp_master
Xs0 m0p m0n k0p k0n d0p d0n vbh vgn vcc vdd vss samp_slave
Xs1 m1p m1n k1p k1n e0p e0n vbh vgn vcc vdd vss samp_slave
Xs2 m2p m2n k2p k2n d1p d1n vbh vgn vcc vdd vss samp_slave
Xs3 m3p m3n k3p k3n e1p e1n vbh vgn vcc vdd vss samp_slave
Xs4 m4p m4n k4p k4n d2p d2n vbh vgn vcc vdd vss samp_slave
Xs5 m5p m5n k5p k5n e2p e2n vbh vgn vcc vdd vss samp_slave
Xs6 m6p m6n k6p k6n d3p d3n vbh vgn vcc vdd vss samp_slave
Xs7 m7p m7n k7p k7n e3p e3n vbh vgn vcc vdd vss samp_slave
.ends sampler_bank
