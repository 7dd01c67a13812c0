* CTLE front-end testbench

.param code=0

* Supply each block through its own ammeter
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_lv}
Vccb vcc vcc_bias 0
Vcct vcc vcc_term 0
Vddt vdd vdd_term 0
Vcc1 vcc vcc_ctle1 0
Vdd1 vdd vdd_ctle1 0
Vcc2 vcc vcc_ctle2 0
Vdd2 vdd vdd_ctle2 0
Viref iref_supply 0 {vdd}
Iref iref_supply iref 100u

* Drive the pads from a 100 ohm port
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp cp 50
Rsn sn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* Set MUTE low and BOOST from code
Vmute mute 0 0
Vb0 b0 0 {vdd_lv*(code-2*floor(code/2))}
Vb1 b1 0 {vdd_lv*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd_lv*floor(code/4)}

* Build the front end
Xbias iref vbh vgn vcm vcc_bias 0 bias
Xterm rxp rxn vcm mute vcc_term vdd_term 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc_ctle1 vdd_ctle1 0 ctle1
Xctle2 c1p c1n dp dn b0 b1 b2 vbh vgn vcc_ctle2 vdd_ctle2 0 ctle2

* Hold the sampler clocks in track
Vckp ckp_supply 0 {vdd-1.1}
Vckn ckn_supply 0 {vdd-0.85}
Rckp ckp_supply ckp 50
Rckn ckn_supply ckn 50
Vtrim trim 0 0

* Load ctle2 with eight sampler masters
* Only their data inputs load ctle2, so their outputs are left open.
XS0 dp dn ckp ckn q0p q0n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS1 dp dn ckp ckn q1p q1n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS2 dp dn ckp ckn q2p q2n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS3 dp dn ckp ckn q3p q3n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS4 dp dn ckp ckn q4p q4n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS5 dp dn ckp ckn q5p q5n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS6 dp dn ckp ckn q6p q6n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS7 dp dn ckp ckn q7p q7n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master

.control
echo "ctle: operating point"
op

* Report block currents and levels
let ibias_ma = 1000*i(vccb)
let iterm_ma = 1000*(i(vcct)+i(vddt))
let ictle1_ma = 1000*(i(vcc1)+i(vdd1))
let ictle2_ma = 1000*(i(vcc2)+i(vdd2))
let vcm_v = v(vcm)
let out_cm_v = (v(dp)+v(dn))/2
let ctle1_cm = (v(c1p)+v(c1n))/2
echo "ibias_ma = $&ibias_ma"
echo "iterm_ma = $&iterm_ma"
echo "ictle1_ma = $&ictle1_ma"
echo "ictle2_ma = $&ictle2_ma"
echo "vcm_v = $&vcm_v"
echo "out_cm_v = $&out_cm_v"
echo "ctle: ctle1 output common mode: $&ctle1_cm V"

* Check every front-end HBT against 1.6 V VCE
let vce = vector(13)
let vce[0] = v(xbias.q1c)-v(xbias.e1)
let vce[1] = v(xbias.q2c)-v(vbh)
let vce[2] = v(vcc)-v(xbias.q2c)
let vce[3] = v(xbias.p3)-v(xbias.e3)
let vce[4] = v(xbias.n5)-v(xbias.e5)
let vce[5] = v(c1n)-v(xctle1.ep)
let vce[6] = v(c1p)-v(xctle1.en)
let vce[7] = v(xctle1.ep)-v(xctle1.tp)
let vce[8] = v(xctle1.en)-v(xctle1.tn)
let vce[9] = v(dn)-v(xctle2.ep)
let vce[10] = v(dp)-v(xctle2.en)
let vce[11] = v(xctle2.ep)-v(xctle2.tp)
let vce[12] = v(xctle2.en)-v(xctle2.tn)
let vce_max = vecmax(vce)
echo "vce_max = $&vce_max"

* Check every front-end sg13_lv device against 1.32 V
* The vgn diode and the MUTE inverter see at most vgn and vdd.
let lvv = vector(20)
let lvv[0] = v(vgn)
let lvv[1] = v(vdd)
let index = 2
foreach k 0 1 2
  let lvv[index] = abs(v(xctle2.p$k)-v(b$k))
  let lvv[index+1] = abs(v(xctle2.n$k)-v(b$k))
  let lvv[index+2] = abs(v(xctle2.p$k)-v(xctle2.n$k))
  let lvv[index+3] = abs(v(xctle2.p$k))
  let lvv[index+4] = abs(v(xctle2.n$k))
  let lvv[index+5] = abs(v(b$k))
  let index = index+6
end
let lv_vmax = vecmax(lvv)
echo "lv_vmax = $&lv_vmax"

* Sweep the BOOST codes
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  destroy all
  echo "ctle: ac at code $c"
  ac lin 1 1e6 1e6
  let dc = db((v(dp)-v(dn))/(v(rxp)-v(rxn)))
  echo "dc_db_b$c = $&dc"
  set dc_value = "$&dc"
  destroy all
  ac lin 1 8e9 8e9
  let g8 = db((v(dp)-v(dn))/(v(rxp)-v(rxn)))
  let peak = g8 - $dc_value
  echo "g8_db_b$c = $&g8"
  echo "peak_db_b$c = $&peak"
end
.endc
.end
