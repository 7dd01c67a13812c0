Sampler testbench

* Set the bench parameters
.param datacm = {vdd-0.125}
.param swing = 0.25
.param dlev0 = 0 dlev1 = {-swing} dlev2 = {swing} dlev3 = {swing}
.param dedge1 = 50p dedge2 = 250p dedge3 = 2n
.param code = 0
.param instant_only = 0
.csparam instant_only = {instant_only}
.param ucode = {code < 0 ? code+32 : code}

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
* Its rising crossings fall at 112.5 ps plus multiples of 250 ps.
VCKP ckps 0 pulse({vdd-0.3} {vdd} 100p 25p 25p 100p 250p)
VCKN ckns 0 pulse({vdd} {vdd-0.3} 100p 25p 25p 100p 250p)
RCKP ckps ckp 50
RCKN ckns ckn 50

* Drive pair 3 for the load latches
VC3P c3ps 0 pulse({vdd-0.3} {vdd} 193.75p 25p 25p 100p 250p)
VC3N c3ns 0 pulse({vdd} {vdd-0.3} 193.75p 25p 25p 100p 250p)
RC3P c3ps c3p 50
RC3N c3ns c3n 50

* Drive the data through 50 ohm
* It sits at zero for the operating point and then takes up to three edges of 20 ps (10-90%).
VDP dps 0 pwl(0 {datacm+dlev0/2} {dedge1} {datacm+dlev0/2} {dedge1+25p} {datacm+dlev1/2} {dedge2} {datacm+dlev1/2}
+ {dedge2+25p} {datacm+dlev2/2} {dedge3} {datacm+dlev2/2} {dedge3+25p} {datacm+dlev3/2})
VDN dns 0 pwl(0 {datacm-dlev0/2} {dedge1} {datacm-dlev0/2} {dedge1+25p} {datacm-dlev1/2} {dedge2} {datacm-dlev1/2}
+ {dedge2+25p} {datacm-dlev2/2} {dedge3} {datacm-dlev2/2} {dedge3+25p} {datacm-dlev3/2})
RDP dps dp 50
RDN dns dn 50

* Set the trim code, two's complement on t4..t0
VT0 t0 0 {vdd_lv*(floor(ucode/1)-2*floor(ucode/2))}
VT1 t1 0 {vdd_lv*(floor(ucode/2)-2*floor(ucode/4))}
VT2 t2 0 {vdd_lv*(floor(ucode/4)-2*floor(ucode/8))}
VT3 t3 0 {vdd_lv*(floor(ucode/8)-2*floor(ucode/16))}
VT4 t4 0 {vdd_lv*(floor(ucode/16)-2*floor(ucode/32))}

* Place the sampler under test
XBUF ckp ckn mckp mckn vbh vgn vcc vdd 0 clk_buf
XCK1 mckp 0 cparasitic c=20f                          ; 100 um to the latches
XCK2 mckn 0 cparasitic c=20f                          ; 100 um
XMAS dp dn mckp mckn mqp mqn t0 t1 t2 t3 t4 vbh vgn vcc vdd 0 samp_master
XCM1 mqp 0 cparasitic c=4f                            ; 20 um
XCM2 mqn 0 cparasitic c=4f                            ; 20 um
XSLV mqp mqn mckp mckn qp qn vbh vgn vcc vdd 0 samp_slave

* Load the outputs
* Two samp_slave data inputs on a pair 3 clock buffer stand in for the realign latch and
* the cml_demux2 input, with 100 um of wire to both.
XCQ1 qp 0 cparasitic c=20f                            ; 100 um
XCQ2 qn 0 cparasitic c=20f                            ; 100 um
XLBUF c3p c3n lckp lckn vbh vgn vccl vddl 0 clk_buf
XCL1 lckp 0 cparasitic c=20f                          ; 100 um
XCL2 lckn 0 cparasitic c=20f                          ; 100 um
XLD1 qp qn lckp lckn l1p l1n vbh vgn vccl vddl 0 samp_slave
XLD2 qp qn lckp lckn l2p l2n vbh vgn vccl vddl 0 samp_slave

.control
set noaskquit

* Declare results and search state
* Vectors made before the first analysis live in the constant plot and outlive every later one.
let ui = 62.5p
let cval = 0
let vce_max = 0
let lv_vmax = 0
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
let lo0 = 0
let hi0 = 0
let done = 0
let trim_min_mv = 0
let trim_max_mv = 0
let trim_step_mv = 0
let trim_zero_mv = 0

* Check limits at code 0 and both range ends
echo "sampler: operating points"
foreach codeval 0 -16 15
  alterparam code = $codeval
  reset
  op
  if $codeval = 0
    let isampler_ma = -(i(vcc) + i(vdd))*1e3
    let icc = -i(vcc)*1e3
    let idd = -i(vdd)*1e3
    echo "sampler: vcc current" $&icc "mA, vdd current" $&idd "mA"
  end

  * Collect every HBT collector to emitter
  let vce = vector(24)
  let vce[0] = v(xbuf.c1) - v(xbuf.e)
  let vce[1] = v(xbuf.c2) - v(xbuf.e)
  let vce[2] = v(xbuf.t) - v(xbuf.et)
  let vce[3] = v(vcc) - v(mckp)
  let vce[4] = v(vcc) - v(mckn)
  let vce[5] = v(xbuf.f1) - v(xbuf.ef1)
  let vce[6] = v(xbuf.f2) - v(xbuf.ef2)
  let vce[7] = v(mqn) - v(xmas.ea)
  let vce[8] = v(mqp) - v(xmas.ea)
  let vce[9] = v(mqn) - v(xmas.eb)
  let vce[10] = v(mqp) - v(xmas.eb)
  let vce[11] = v(xmas.ea) - v(xmas.tail)
  let vce[12] = v(xmas.eb) - v(xmas.tail)
  let vce[13] = v(xmas.ref1) - v(xmas.er)
  let vce[14] = v(qn) - v(xslv.ea)
  let vce[15] = v(qp) - v(xslv.ea)
  let vce[16] = v(qn) - v(xslv.eb)
  let vce[17] = v(qp) - v(xslv.eb)
  let vce[18] = v(xslv.ea) - v(xslv.tail)
  let vce[19] = v(xslv.eb) - v(xslv.tail)
  let vce[20] = v(mqp) - v(dp)
  let vce[21] = v(mqn) - v(dn)
  let vce[22] = v(qp) - v(mqp)
  let vce[23] = v(qn) - v(mqn)
  if vecmax(vce) gt vce_max
    let vce_max = vecmax(vce)
  end

  * Check lv devices on every terminal pair
  foreach dev xmas.xmt xmas.xmr4 xmas.xmc0 xmas.xmc1 xmas.xmc2 xmas.xmc3 xmas.xmc4 xmas.xmfn xmas.xmfp xmas.xmi0n xmas.xmi1n xmas.xmi2n xmas.xmi3n xmas.xmi4n xmas.xms0n xmas.xms0p xmas.xms1n xmas.xms1p xmas.xms2n xmas.xms2p xmas.xms3n xmas.xms3p xmas.xms4n xmas.xms4p xmas.xmfns xmas.xmfps xslv.xmt
    let vds = @n.{$dev}.nsg13_lv_nmos[vds]
    let vgs = @n.{$dev}.nsg13_lv_nmos[vgs]
    let vsb = @n.{$dev}.nsg13_lv_nmos[vsb]
    let pair = abs(vector(6))
    let pair[0] = abs(vds)
    let pair[1] = abs(vgs)
    let pair[2] = abs(vsb)
    let pair[3] = abs(vgs - vds)
    let pair[4] = abs(vds + vsb)
    let pair[5] = abs(vgs + vsb)
    if vecmax(pair) gt lv_vmax
      let lv_vmax = vecmax(pair)
    end
  end
  foreach dev xmas.xmr2 xmas.xmr3 xmas.xmi0p xmas.xmi1p xmas.xmi2p xmas.xmi3p xmas.xmi4p
    let vds = @n.{$dev}.nsg13_lv_pmos[vds]
    let vgs = @n.{$dev}.nsg13_lv_pmos[vgs]
    let vsb = @n.{$dev}.nsg13_lv_pmos[vsb]
    let pair = abs(vector(6))
    let pair[0] = abs(vds)
    let pair[1] = abs(vgs)
    let pair[2] = abs(vsb)
    let pair[3] = abs(vgs - vds)
    let pair[4] = abs(vds + vsb)
    let pair[5] = abs(vgs + vsb)
    if vecmax(pair) gt lv_vmax
      let lv_vmax = vecmax(pair)
    end
  end
end
alterparam code = 0

* Measure clock to output
* A full-swing edge comes ahead of the second clock edge.
* The data stay at zero for the operating point, because a static input would leave the
* input pair's self-heating unbalanced for nanoseconds and bias the first decisions.
echo "sampler: clock to output"
reset
tran 0.5p 520p 0 1p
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
* A decision is the slave output 100 ps after the second clock edge.
echo "sampler: sampling instant"
let lo = tck - 80p
let hi = tck + 60p
let step = 0
while step lt 16
  if step = 0
    let x = lo
  else
    if step = 1
      let x = hi
    else
      let x = (lo + hi)/2
    end
  end
  alterparam dedge2 = $&x
  reset
  tran 0.5p $&tstop 0 1p
  let vq = v(qp) - v(qn)
  meas tran dq_meas find vq at=$&tread > /dev/null
  let dec = dq_meas gt 0
  if step = 0
    if dec = 0
      let bad = 1
      echo "error: early data edge was not sampled as one"
    end
  else
    if step = 1
      if dec = 1
        let bad = 1
        echo "error: late data edge was sampled as one"
      end
    else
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
echo "sampler: sensitivity"
let x = tck + inst - dlat - ui/2
alterparam dedge2 = $&x
let x = x + ui
alterparam dedge3 = $&x
let tres = tck + tcq_ps*1e-12 + ui/4
let lo = 0.05m
let hi = 50m
let step = 0
while step lt 14
  if step = 0
    let x = lo
  else
    if step = 1
      let x = hi
    else
      let x = sqrt(lo*hi)
    end
  end
  let xn = -x
  alterparam dlev1 = $&xn
  alterparam dlev2 = $&x
  alterparam dlev3 = $&xn
  reset
  tran 0.5p $&tstop 0 1p
  let vq = v(qp) - v(qn)
  meas tran ds_meas find vq at=$&tres > /dev/null
  let dec = ds_meas gt 0
  if step = 0
    if dec = 1
      echo "sampler: the smallest amplitude tried is resolved"
      let hi = lo
      let step = 14
    end
  else
    if step = 1
      if dec = 0
        let bad = 1
        echo "error: 50 mV is not resolved"
      end
    else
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
* Each decision is taken on the first clock edge with a static input.
* Codes run up from 0 and then down from -1. Each search starts on the line through the
* last two thresholds, and a bracket end is checked only when the search never left it.
echo "sampler: trim thresholds"
let tread = tck - 250p + 100p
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
  if kk = 0
    let width = 3m
    let x = 0
    let iters = 8
  else
    let width = 0.25m
    let iters = 4
    if kk = 1
      let x = -1.6m
    else
      if kk = 16
        let x = th[16] + 1.6m
      else
        let x = 2*th[k-dir] - th[k-2*dir]
      end
    end
  end
  let lo0 = x - width
  let hi0 = x + width
  let cval = k - 16
  alterparam code = $&cval
  let tries = 0
  let done = 0
  while done = 0
    let lo = lo0
    let hi = hi0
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
      let dec = dt_meas gt 0
      if dec = 1
        let hi = x
      else
        let lo = x
      end
      let step = step + 1
    end
    let done = 1
    if lo = lo0
      let x = lo0
      alterparam dlev0 = $&x
      alterparam dlev1 = $&x
      alterparam dlev2 = $&x
      alterparam dlev3 = $&x
      reset
      tran 0.5p $&tstop 0 1p
      let vq = v(qp) - v(qn)
      meas tran dt_meas find vq at=$&tread > /dev/null
      if dt_meas gt 0
        let hi0 = lo0
        let lo0 = lo0 - 4*width
        let done = 0
      end
    end
    if hi = hi0
      let x = hi0
      alterparam dlev0 = $&x
      alterparam dlev1 = $&x
      alterparam dlev2 = $&x
      alterparam dlev3 = $&x
      reset
      tran 0.5p $&tstop 0 1p
      let vq = v(qp) - v(qn)
      meas tran dt_meas find vq at=$&tread > /dev/null
      if dt_meas le 0
        let lo0 = hi0
        let hi0 = hi0 + 4*width
        let done = 0
      end
    end
    let tries = tries + 1
    if tries gt 6
      let bad = 1
      let done = 1
      echo "error: no trim threshold found at code" $&cval
    end
  end
  let th[k] = (lo + hi)/2
  let thmv = th[k]*1e3
  echo "sampler: code" $&cval "threshold" $&thmv "mV"
  let kk = kk + 1
end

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

* Print the figures
if bad = 0
  print vce_max
  print lv_vmax
  print isampler_ma
  print tcq_ps
  print swing_mv
  print instant_ps
  print sensitivity_mv
  print aperture_ps
  print trim_min_mv
  print trim_max_mv
  print trim_step_mv
  print trim_zero_mv
else
  echo "error: a search failed, so no figures are printed"
end
.endc
.end
