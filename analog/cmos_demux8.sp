* CMOS 1:8 demultiplexer

* Local clock buffers
* They form a subcircuit of their own, so that a testbench can hang the clock loads of the
* other nine demultiplexers on the shared clocks.
.subckt cmos_demux8_clocks ck clk250 cks clks vdd vss
* The first inverter has a PMOS only 1.5 times the NMOS. With a slow clock edge at ss, the usual
* ratio of 2 moves its switching point up and cuts the high phase at the flip-flops to 150 ps.
XM1 ckn ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the shared clock
XM2 ckn ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; narrow, switches near mid-supply at ss
XM3 cks ckn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eight flip-flop clocks
XM4 cks ckn vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XM5 clkn clk250 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; light load on CLK250
XM6 clkn clk250 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM7 clks clkn vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; eight flip-flop clocks at 250 MHz
XM8 clks clkn vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends cmos_demux8_clocks

.subckt cmos_demux8 d ck clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Local clock buffers
XCK ck clk250 cks clks vdd vss cmos_demux8_clocks

* Shift register at 2 GHz
* The clock drivers of cmos_div8 and of this block delay the converted divider edge that launched
* the data by about 230 ps more than the data, so the first stage samples near mid-bit.
XS0 d cks s0 vdd vss cmos_dff
XS1 s0 cks s1 vdd vss cmos_dff
XS2 s1 cks s2 vdd vss cmos_dff
XS3 s2 cks s3 vdd vss cmos_dff
XS4 s3 cks s4 vdd vss cmos_dff
XS5 s4 cks s5 vdd vss cmos_dff
XS6 s5 cks s6 vdd vss cmos_dff
XS7 s6 cks s7 vdd vss cmos_dff

* Word register, oldest bit to q0
XW0 s7 clks q0 vdd vss cmos_dff
XW1 s6 clks q1 vdd vss cmos_dff
XW2 s5 clks q2 vdd vss cmos_dff
XW3 s4 clks q3 vdd vss cmos_dff
XW4 s3 clks q4 vdd vss cmos_dff
XW5 s2 clks q5 vdd vss cmos_dff
XW6 s1 clks q6 vdd vss cmos_dff
XW7 s0 clks q7 vdd vss cmos_dff

.ends cmos_demux8
