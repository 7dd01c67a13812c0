Sampler testbench

* Set the bench parameters
.param cmdrop = 0.125
.param datacm = {vdd-cmdrop}
.param swing = 0.25
.param dlev0 = 0 dlev1 = {-swing} dlev2 = {swing} dlev3 = {swing}
.param dedge1 = 50p dedge2 = 250p dedge3 = 2n
.param code = 0
.param ckdelay = 100p
.param instant_only = 0
.csparam instant_only = {instant_only}
.param ucode = {code < 0 ? code+32 : code}
.param code2 = 0 tswitch = 10n
.param ucode2 = {code2 < 0 ? code2+32 : code2}

* Supply the sampler apart from its loads
VCC vcc 0 {vdd}
VDD vdd 0 {vdd_lv}
VCCL vccl 0 {vdd}
VDDL vddl 0 {vdd_lv}

* Bias from the bias block on its own supply
VCCB vccb 0 {vdd}
IREF vccb iref 100u
XBIAS iref vbh vgn rxcm vccb 0 bias

* Drive pair 0 at 4 GHz through 50 ohm
* Its rising crossings fall at ckdelay + 12.5 ps plus multiples of 250 ps.
VCKP ckps 0 pulse({vdd-0.3} {vdd} {ckdelay} 25p 25p 100p 250p)
VCKN ckns 0 pulse({vdd} {vdd-0.3} {ckdelay} 25p 25p 100p 250p)
RCKP ckps ckp 50
RCKN ckns ckn 50

* Drive the data through 50 ohm
* It sits at zero for the operating point and then takes up to three edges of 20 ps (10-90%).
VDP dps 0 pwl(0 {datacm+dlev0/2} {dedge1} {datacm+dlev0/2} {dedge1+25p} {datacm+dlev1/2} {dedge2} {datacm+dlev1/2}
+ {dedge2+25p} {datacm+dlev2/2} {dedge3} {datacm+dlev2/2} {dedge3+25p} {datacm+dlev3/2})
VDN dns 0 pwl(0 {datacm-dlev0/2} {dedge1} {datacm-dlev0/2} {dedge1+25p} {datacm-dlev1/2} {dedge2} {datacm-dlev1/2}
+ {dedge2+25p} {datacm-dlev2/2} {dedge3} {datacm-dlev2/2} {dedge3+25p} {datacm-dlev3/2})
RDP dps dp 50
RDN dns dn 50

* Set the trim code, two's complement on t4..t0
* The code can change to code2 at tswitch with a 100 ps edge, as offset_cal moves
* it while the sampler runs. Every measurement holds one code, with tswitch past its end.
VT0 t0 0 pwl(0 {vdd_lv*(floor(ucode/1)-2*floor(ucode/2))} {tswitch} {vdd_lv*(floor(ucode/1)-2*floor(ucode/2))} {tswitch+100p} {vdd_lv*(floor(ucode2/1)-2*floor(ucode2/2))})
VT1 t1 0 pwl(0 {vdd_lv*(floor(ucode/2)-2*floor(ucode/4))} {tswitch} {vdd_lv*(floor(ucode/2)-2*floor(ucode/4))} {tswitch+100p} {vdd_lv*(floor(ucode2/2)-2*floor(ucode2/4))})
VT2 t2 0 pwl(0 {vdd_lv*(floor(ucode/4)-2*floor(ucode/8))} {tswitch} {vdd_lv*(floor(ucode/4)-2*floor(ucode/8))} {tswitch+100p} {vdd_lv*(floor(ucode2/4)-2*floor(ucode2/8))})
VT3 t3 0 pwl(0 {vdd_lv*(floor(ucode/8)-2*floor(ucode/16))} {tswitch} {vdd_lv*(floor(ucode/8)-2*floor(ucode/16))} {tswitch+100p} {vdd_lv*(floor(ucode2/8)-2*floor(ucode2/16))})
VT4 t4 0 pwl(0 {vdd_lv*(floor(ucode/16)-2*floor(ucode/32))} {tswitch} {vdd_lv*(floor(ucode/16)-2*floor(ucode/32))} {tswitch+100p} {vdd_lv*(floor(ucode2/16)-2*floor(ucode2/32))})

* Place the sampler under test
XBUF ckp ckn mckp mckn vbh vgn vcc vdd 0 clk_buf
XCK1 mckp 0 cparasitic c=20f                          ; 100 um to the latches
XCK2 mckn 0 cparasitic c=20f                          ; 100 um
XMAS dp dn mckp mckn mqp mqn t0 t1 t2 t3 t4 vbh vgn vcc vdd 0 samp_master
XCM1 mqp 0 cparasitic c=4f                            ; 20 um
XCM2 mqn 0 cparasitic c=4f                            ; 20 um
XSLV mqp mqn mckp mckn qp qn vbh vgn vcc vdd 0 samp_slave

* Load the outputs as D2 is loaded in rx_cml
* D2 drives the next-bit input of decoder 1, the data input of decoder 2 and its 1:2
* demux, nine bases a side, the largest fan-out of any sampler. The loads run on their
* own supplies, so isampler_ma counts the sampler alone.
XCQ1 qp 0 cparasitic c=30f                            ; 150 um to the decoders and the demux
XCQ2 qn 0 cparasitic c=30f                            ; 150 um
XDEC1 r1p r1n s1p s1n qp qn up down trans vbh vgn vccl vddl 0 ed_decoder
XDEC2 qp qn e2p e2n d3p d3n up down trans vbh vgn vccl vddl 0 ed_decoder
XDMX qp qn hckp hckn y0p y0n y1p y1n vbh vgn vccl vddl 0 cml_demux2

* Hold the decoders' other inputs at CML levels through 50 ohm
* With D1 and E1 both held low, the operating point converges by dynamic gmin stepping
* in about a third of the time that the other states take.
VHI cmlhigh 0 {vdd}
VLO cmllow 0 {vdd-0.25}
RR1P cmllow r1p 50
RR1N cmlhigh r1n 50
RS1P cmllow s1p 50
RS1N cmlhigh s1n 50
RE2P cmlhigh e2p 50
RE2N cmllow e2n 50
RD3P cmllow d3p 50
RD3N cmlhigh d3n 50

* Load the vote nodes as the comparators do
XRUP vccl up 0 rsil w=1u l=27.7u                      ; 200 ohm
XRDN vccl down 0 rsil w=1u l=27.7u
XRTR vccl trans 0 rsil w=1u l=27.7u

* Clock the demux at 2 GHz through a clock buffer
VH2P h2ps 0 pulse({vdd-0.3} {vdd} 150p 25p 25p 225p 500p)
VH2N h2ns 0 pulse({vdd} {vdd-0.3} 150p 25p 25p 225p 500p)
RH2P h2ps h2p 50
RH2N h2ns h2n 50
XHBUF h2p h2n hckp hckn vbh vgn vccl vddl 0 clk_buf
XCH1 hckp 0 cparasitic c=40f                          ; 200 um, as the divider's route
XCH2 hckn 0 cparasitic c=40f

.control
set noaskquit

* Declare results and search state
* Vectors made before the first analysis live in the constant plot and outlive every later one.
let ui = 62.5p
let cval = 0
let vce_peak_v = 0
let lv_peak_v = 0
let isampler_ma = 0
let tck = 0
let tcq_ps = 0
let swing_mv = 0
let tread = 0
let tres = 0
let tm = 0
let tstop = 0
let x = 0
let dec = 0
let lo = 0
let hi = 0
let step = 0
let tries = 0
let first = 0
let last = 0
let guess = 0
let bad = 0
let instant_ps = 0
let inst = 0
let dlat = 0
let edge_ps = 0
let width_ps = 0
let sensitivity_mv = 0
let aperture_ps = 0
let apv = vector(13)
let apt = vector(13)
let j = 0
let th = vector(32)
let k = 0
let kk = 0
let dir = 0
let width = 0
let iters = 0
let done = 0
let trim_min_mv = 0
let trim_max_mv = 0
let trim_step_mv = 0
let trim_zero_mv = 0

* Measure clock to output
* A full-swing edge comes ahead of the second clock edge.
* The data stay at zero for the operating point, because a static input would leave the
* input pair's self-heating unbalanced for nanoseconds and bias the first decisions.
echo "sampler: clock to output"
reset
tran 0.5p 520p 0 1p

* Read the supply currents at code 0 from the operating point
let isampler_ma = -(i(vcc)[0] + i(vdd)[0])*1e3
let icc = -i(vcc)[0]*1e3
let idd = -i(vdd)[0]*1e3
echo "sampler: vcc current" $&icc "mA, vdd current" $&idd "mA"

* Time the clock buffer and the output
let vck = v(ckp) - v(ckn)
let vmck = v(mckp) - v(mckn)
let vq = v(qp) - v(qn)
meas tran tck_meas when vck=0 rise=2 > /dev/null
meas tran tckf_meas when vck=0 fall=2 > /dev/null
meas tran tbuf_meas when vmck=0 rise=2 > /dev/null
meas tran tbuff_meas when vmck=0 fall=2 > /dev/null
let duty_ps = (tbuff_meas - tbuf_meas - tckf_meas + tck_meas)*1e12
let delay_ps = (tbuf_meas - tck_meas)*1e12
echo "sampler: clock buffer delay" $&delay_ps "ps, high time longer by" $&duty_ps "ps"
meas tran tq_meas when vq=0 rise=1 td=$&tck_meas > /dev/null
let tck = tck_meas
let tcq_ps = (tq_meas - tck_meas)*1e12
let tlow = tck_meas - 40p
let thigh = tck_meas + 60p
meas tran qlow_meas find v(qp) at=$&tlow > /dev/null
meas tran qhigh_meas find v(qp) at=$&thigh > /dev/null
let swing_mv = (qhigh_meas - qlow_meas)*1e3
let tread = tck + 100p
let tstop = tread + 5p

* Find the sampling instant by bisection
* A decision is the slave output 100 ps after the second clock edge. Ten halvings of a
* 90 ps bracket come first. Only when they never left one end is that end decided, and it
* must give the decision expected there.
echo "sampler: sampling instant"
let lo = tck - 50p
let hi = tck + 40p
let first = lo
let last = hi
let step = 0
while step lt 11
  let x = (lo + hi)/2
  let guess = -1
  if step = 10
    let step = 11
    if lo = first
      let x = first
      let guess = 1
      let step = 10
    end
    if hi = last
      let x = last
      let guess = 0
      let step = 10
    end
  end
  if step lt 11
    alterparam dedge2 = $&x
    reset
    tran 0.5p $&tstop 0 1p
    let vq = v(qp) - v(qn)
    meas tran dq_meas find vq at=$&tread > /dev/null
    let dec = dq_meas gt 0
    if guess = 1
      if dec = 0
        let bad = 1
        echo "error: early data edge was not sampled as one"
      end
    end
    if guess = 0
      if dec = 1
        let bad = 1
        echo "error: late data edge was sampled as one"
      end
    end
    if guess lt 0
      if dec = 1
        let lo = x
      else
        let hi = x
      end
    end
  end
  let step = step + 1
end
let x = (lo + hi)/2
alterparam dedge2 = $&x
reset
tran 0.5p $&tstop 0 1p
let vd = v(dp) - v(dn)
let tfrom = x - 10p
meas tran td_meas when vd=0 rise=1 td=$&tfrom > /dev/null
meas tran te10_meas when vd=-0.2 rise=1 td=$&tfrom > /dev/null
meas tran te90_meas when vd=0.2 rise=1 td=$&tfrom > /dev/null
let edge_ps = (te90_meas - te10_meas)*1e12
let inst = td_meas - tck
let dlat = td_meas - x
let instant_ps = inst*1e12
let bracket = (hi - lo)*1e12
echo "sampler: bisection bracket" $&bracket "ps"

* Stop here when only the instant is wanted
if instant_only > 0
  echo "instant_ps = $&instant_ps"
  quit
end

* Find the sensitivity by bisection
* A lone bit is centred on the instant between two bits of the other sign.
* The input counts as resolved when the slave output passes its 50% point no more
* than a quarter UI later than tcq.
* Eight geometric halvings from 0.05 to 50 mV come first. Only when they never left one
* end is that end decided: 0.05 mV resolved is then the figure, and 50 mV must be resolved.
echo "sampler: sensitivity"
let x = tck + inst - dlat - ui/2
alterparam dedge2 = $&x
let x = x + ui
alterparam dedge3 = $&x
let tres = tck + tcq_ps*1e-12 + ui/4
let lo = 0.05m
let hi = 50m
let first = lo
let last = hi
let step = 0
while step lt 9
  let x = sqrt(lo*hi)
  let guess = -1
  if step = 8
    let step = 9
    if lo = first
      let x = first
      let guess = 1
      let step = 8
    end
    if hi = last
      let x = last
      let guess = 0
      let step = 8
    end
  end
  if step lt 9
    let xn = -x
    alterparam dlev1 = $&xn
    alterparam dlev2 = $&x
    alterparam dlev3 = $&xn
    reset
    tran 0.5p $&tstop 0 1p
    let vq = v(qp) - v(qn)
    meas tran ds_meas find vq at=$&tres > /dev/null
    let dec = ds_meas gt 0
    if guess = 1
      if dec = 1
        echo "sampler: the smallest amplitude tried is resolved"
        let hi = lo
      end
    end
    if guess = 0
      if dec = 0
        let bad = 1
        echo "error: 50 mV is not resolved"
      end
    end
    if guess lt 0
      if dec = 1
        let hi = x
      else
        let lo = x
      end
    end
  end
  let step = step + 1
end
let sensitivity_mv = hi*1e3

* Sweep a 1 mV step across the instant
* The master output 12 ps after the instant is still linear in the input, so its 10-90%
* width against the edge time stands for the width of the decision's dependence. The
* data edge's own 10-90% time is taken out in quadrature.
echo "sampler: aperture"
alterparam dedge3 = 2n
alterparam dlev1 = -1m
alterparam dlev2 = 1m
alterparam dlev3 = 1m
let tm = tck + inst + 12p
let j = 0
while j lt 13
  let x = tck + inst - dlat + (j - 6)*4p
  let apt[j] = (j - 6)*4
  alterparam dedge2 = $&x
  reset
  tran 0.5p $&tstop 0 1p
  let vm = v(mqp) - v(mqn)
  meas tran dm_meas find vm at=$&tm > /dev/null
  let apv[j] = dm_meas
  let j = j + 1
end
let apn = (apv - apv[12])/(apv[0] - apv[12])
let t90 = 0
let t10 = 0
let j = 1
while j lt 13
  if apn[j-1] ge 0.9
    if apn[j] lt 0.9
      let t90 = apt[j-1] + (apn[j-1] - 0.9)/(apn[j-1] - apn[j])*4
    end
  end
  if apn[j-1] ge 0.1
    if apn[j] lt 0.1
      let t10 = apt[j-1] + (apn[j-1] - 0.1)/(apn[j-1] - apn[j])*4
    end
  end
  let j = j + 1
end
let width_ps = t10 - t90
echo "sampler: decision width" $&width_ps "ps, data edge" $&edge_ps "ps"
if width_ps gt edge_ps
  let aperture_ps = sqrt(width_ps^2 - edge_ps^2)
else
  let bad = 1
  echo "error: the decision is narrower than the data edge"
end
let vfirst = apv[0]*1e3
let vlast = apv[12]*1e3
echo "sampler: master output at" $&vfirst "and" $&vlast "mV at the sweep ends"

* Find the trim thresholds
* Each decision is taken on the first clock edge with a static input, which comes 40 ps
* after the operating point here. Codes run up from 0 and then down from -1. A search
* decides at a guess, then steps away from it by one width until the decision changes,
* and halves the bracket it has found. The guess for the first code is 0, for the second
* of each run the first threshold moved by 1.6 mV, and for every later code the line
* through the last two thresholds, so that most codes take two decisions.
echo "sampler: trim thresholds"
alterparam ckdelay = 40p
let tread = 40p + 12.5p + 100p
let tstop = tread + 5p
let kk = 0
while kk lt 32
  if kk lt 16
    let k = 16 + kk
    let dir = 1
  else
    let k = 31 - kk
    let dir = -1
  end
  let cval = k - 16
  alterparam code = $&cval

  * Set the guess, the step width and the halvings
  let x = 2*th[k-dir] - th[k-2*dir]
  let width = 60u
  let iters = 0
  if kk = 0
    let x = 0
    let width = 93.75u
    let iters = 2
  end
  if kk = 1
    let x = th[16] - 1.6m
    let width = 62.5u
    let iters = 1
  end
  if kk = 16
    let x = th[16] + 1.6m
    let width = 62.5u
    let iters = 1
  end

  * Decide at the guess and step until the decision changes
  let guess = x
  alterparam dlev0 = $&x
  alterparam dlev1 = $&x
  alterparam dlev2 = $&x
  alterparam dlev3 = $&x
  reset
  tran 0.5p $&tstop 0 1p
  let vq = v(qp) - v(qn)
  meas tran dt_meas find vq at=$&tread > /dev/null
  let first = dt_meas gt 0
  let lo = guess
  let hi = guess
  let tries = 0
  let done = 0
  while done = 0
    if first = 1
      let hi = lo
      let lo = lo - width
      let x = lo
    else
      let lo = hi
      let hi = hi + width
      let x = hi
    end
    alterparam dlev0 = $&x
    alterparam dlev1 = $&x
    alterparam dlev2 = $&x
    alterparam dlev3 = $&x
    reset
    tran 0.5p $&tstop 0 1p
    let vq = v(qp) - v(qn)
    meas tran dt_meas find vq at=$&tread > /dev/null
    let dec = dt_meas gt 0
    if dec ne first
      let done = 1
    end
    let tries = tries + 1
    if tries gt 12
      let bad = 1
      let done = 1
      echo "error: no trim threshold found at code" $&cval
    end
  end

  * Halve the bracket
  let step = 0
  while step lt iters
    let x = (lo + hi)/2
    alterparam dlev0 = $&x
    alterparam dlev1 = $&x
    alterparam dlev2 = $&x
    alterparam dlev3 = $&x
    reset
    tran 0.5p $&tstop 0 1p
    let vq = v(qp) - v(qn)
    meas tran dt_meas find vq at=$&tread > /dev/null
    if dt_meas gt 0
      let hi = x
    else
      let lo = x
    end
    let step = step + 1
  end
  let th[k] = (lo + hi)/2
  let thmv = th[k]*1e3
  echo "sampler: code" $&cval "threshold" $&thmv "mV"
  let kk = kk + 1
end
alterparam ckdelay = 100p

* Convert the thresholds to trim
* The trim is the voltage it adds at the input, positive for positive codes.
let tv = -th*1e3
let trim_min_mv = tv[0]
let trim_max_mv = tv[31]
let trim_zero_mv = tv[16]
let k = 0
let trim_step_mv = 1.5
while k lt 31
  if abs(tv[k+1] - tv[k] - 1.5) gt abs(trim_step_mv - 1.5)
    let trim_step_mv = tv[k+1] - tv[k]
  end
  let k = k + 1
end

* Stress the sampler across the trim range
* The input swings the full CTLE2 output, 300 mV differential under a common mode of
* VCC - 150 mV, and takes both signs while the clocks run. The code jumps from one end of
* the range to the other after 300 ps, which leaves one trim cascode with its single
* fixed unit and lets its source drift up while the master switches above it.
echo "sampler: device stress from code +15 to -16 and back"
alterparam cmdrop = 0.15
alterparam dlev0 = 0
alterparam dlev1 = 0.3
alterparam dlev2 = -0.3
alterparam dlev3 = 0.3
alterparam dedge1 = 200p
alterparam dedge2 = 700p
alterparam dedge3 = 1.2n
alterparam tswitch = 300p
alterparam code = 15
alterparam code2 = -16
reset
tran 0.5p 1.5n 0 1p
.endc
.include stress/sampler.cmd
.control
alterparam code = -16
alterparam code2 = 15
reset
tran 0.5p 1.5n 0 1p
.endc
.include stress/sampler.cmd
.control

* Print the figures
if bad = 0
  echo "isampler_ma = $&isampler_ma"
  echo "tcq_ps = $&tcq_ps"
  echo "swing_mv = $&swing_mv"
  echo "instant_ps = $&instant_ps"
  echo "sensitivity_mv = $&sensitivity_mv"
  echo "aperture_ps = $&aperture_ps"
  echo "trim_min_mv = $&trim_min_mv"
  echo "trim_max_mv = $&trim_max_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "trim_zero_mv = $&trim_zero_mv"
else
  echo "error: a search failed, so no figures are printed"
end
echo "vce_peak_v = $&vce_peak_v"
echo "lv_peak_v = $&lv_peak_v"

* Read the simulator's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
