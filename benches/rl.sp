* Differential return loss testbench

.param code=0 mute_on=0

* Supply the blocks
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_lv}
Viref iref_supply 0 {vdd}
Iref iref_supply iref 100u

* Drive the pads from a 100 ohm port
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp cp 50
Rsn sn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* Set MUTE and BOOST
Vmute mute 0 {vdd_lv*mute_on}
Vb0 b0 0 {vdd_lv*(code-2*floor(code/2))}
Vb1 b1 0 {vdd_lv*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd_lv*floor(code/4)}

* Build the front end
Xbias iref vbh vgn vcm vcc 0 bias
Xterm rxp rxn vcm mute vcc vdd 0 rx_term
Xctle1 rxp rxn c1p c1n vbh vgn vcc vdd 0 ctle1
Xctle2 c1p c1n dp dn b0 b1 b2 vbh vgn vcc vdd 0 ctle2

* Find the operating points with KLU
* The default solver needed gmin stepping for each and took three times as long.
.option klu

* Hold the sampler clocks in track
Vckp ckp_supply 0 {vdd-1.1}
Vckn ckn_supply 0 {vdd-0.85}
Rckp ckp_supply ckp 50
Rckn ckn_supply ckn 50
Vtrim trim 0 0

* Load ctle2 with eight sampler masters and the bank's input tree
XCTP dp 0 cparasitic c=20f                         ; 100 um trunk
XCTN dn 0 cparasitic c=20f
XCBP dp 0 cparasitic c=40f                         ; eight 25 um branches
XCBN dn 0 cparasitic c=40f
XS0 dp dn ckp ckn q0p q0n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS1 dp dn ckp ckn q1p q1n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS2 dp dn ckp ckn q2p q2n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS3 dp dn ckp ckn q3p q3n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS4 dp dn ckp ckn q4p q4n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS5 dp dn ckp ckn q5p q5n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS6 dp dn ckp ckn q6p q6n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master
XS7 dp dn ckp ckn q7p q7n trim trim trim trim trim vbh vgn vcc vdd 0 samp_master

.control
let vce_peak_v = 0
let lv_peak_v = 0
let supply_lv = 0
let worst = vector(8)
echo "rl: operating point"
op
let supply_lv = v(vdd)
.endc
.include stress/rl.cmd
.control

* Find the worst return loss at every BOOST code
foreach c 0 1 2 3 4 5 6 7
  let bit0 = $c - 2*floor($c/2)
  let bit1 = floor($c/2) - 2*floor($c/4)
  let bit2 = floor($c/4)
  alter vb0 dc = $&supply_lv * bit0
  alter vb1 dc = $&supply_lv * bit1
  alter vb2 dc = $&supply_lv * bit2
  echo "rl: ac from 50 MHz to 8 GHz at code $c"
  ac dec 40 50e6 8e9
  let last = length(frequency) - 1
  if frequency[last] < 7.99e9
    echo "rl: error: the sweep stops below 8 GHz"
    quit 1
  end
  let zin = (v(rxp)-v(rxn))/(-i(vsp))
  let loss = -db((zin-100)/(zin+100))
  let code_worst = vecmin(loss)
  let pad_ff = 1e15*imag(2/zin[last])/(2*pi*frequency[last])
  echo "rl: code $c: worst $&code_worst dB, pad capacitance at 8 GHz $&pad_ff fF"
  let worst[$c] = code_worst
  if $c = 0
    set pad_code0 = "$&pad_ff"
  end
  destroy all

  * Report the response at 8 GHz and its peaking over 1 MHz
  ac lin 3 1e6 8e9
  let response = db((v(dp)-v(dn))/(v(rxp)-v(rxn)))
  let dc = response[0]
  let g8 = response[2]
  let peak = g8 - dc
  echo "g8_db_b$c = $&g8"
  echo "peak_db_b$c = $&peak"
  destroy all
end
let rl_db = vecmin(worst)
echo "rl_db = $&rl_db"
echo "pad_ff = $pad_code0"

* Measure the mute switch across the pads
alterparam code = 0
alterparam mute_on = 1
reset
echo "rl: ac with MUTE asserted"
ac lin 1 1e6 1e6
let zmute = real((v(rxp)-v(rxn))/(-i(vsp)))
let mute_ohm = 1/(1/zmute - 1/100)
echo "mute_ohm = $&mute_ohm"

* Check the operating point with MUTE asserted
op
.endc
.include stress/rl.cmd
.control
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
