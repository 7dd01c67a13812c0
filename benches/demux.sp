Demultiplexer testbench

* KLU solves this netlist about 15% faster than the default sparse solver.
.option klu

* Supplies ramp from zero, because no operating point converges with this many latches
* Every latch and divider then starts in a state of its own.
VCDV vcdv 0 pwl(0 0 1n {vdd})
VCML vcml 0 pwl(0 0 1n {vdd})
VCCX vccx 0 pwl(0 0 1n {vdd})
VDDX vddx 0 pwl(0 0 1n {vdd_lv})
VDDL vddl 0 pwl(0 0 1n {vdd_lv})
VDDM vddm 0 pwl(0 0 1n {vdd_lv})
VCCB vccb 0 pwl(0 0 1n {vdd})
VDDB vddb 0 pwl(0 0 1n {vdd_lv})

* Bias lines
IREF 0 iref 100u
XBIAS iref vbh vgn vcm vccb 0 bias

* Clock pairs 0, 2 and 3 at 4 GHz through 50 ohm, pair 0 crossing upwards at tzero + k 250 ps
* Each clock is the sum of its first four odd harmonics with Lanczos weights: 300 mV, edges of
* 22 ps (10-90%) and 3% ripple. Unlike a pulse source it sets no breakpoints, which halves the run.
.param tzero = 1.5n
.csparam tzero = {tzero}
.param ck1 = 0.18713
.param ck3 = 0.05265
.param ck5 = 0.02155
.param ck7 = 0.00718
VC0P1 c0ps c0ps1 sin(0 {ck1} 4g {tzero} 0 0)
VC0P3 c0ps1 c0ps2 sin(0 {ck3} 12g {tzero} 0 0)
VC0P5 c0ps2 c0ps3 sin(0 {ck5} 20g {tzero} 0 0)
VC0P7 c0ps3 c0m sin(0 {ck7} 28g {tzero} 0 0)
VC0N1 c0ns c0ns1 sin(0 {-ck1} 4g {tzero} 0 0)
VC0N3 c0ns1 c0ns2 sin(0 {-ck3} 12g {tzero} 0 0)
VC0N5 c0ns2 c0ns3 sin(0 {-ck5} 20g {tzero} 0 0)
VC0N7 c0ns3 c0m sin(0 {-ck7} 28g {tzero} 0 0)
VC3P1 c3ps c3ps1 sin(0 {ck1} 4g {tzero+93.75p} 0 0)
VC3P3 c3ps1 c3ps2 sin(0 {ck3} 12g {tzero+93.75p} 0 0)
VC3P5 c3ps2 c3ps3 sin(0 {ck5} 20g {tzero+93.75p} 0 0)
VC3P7 c3ps3 c3m sin(0 {ck7} 28g {tzero+93.75p} 0 0)
VC3N1 c3ns c3ns1 sin(0 {-ck1} 4g {tzero+93.75p} 0 0)
VC3N3 c3ns1 c3ns2 sin(0 {-ck3} 12g {tzero+93.75p} 0 0)
VC3N5 c3ns2 c3ns3 sin(0 {-ck5} 20g {tzero+93.75p} 0 0)
VC3N7 c3ns3 c3m sin(0 {-ck7} 28g {tzero+93.75p} 0 0)
VC2P1 c2ps c2ps1 sin(0 {ck1} 4g {tzero+62.5p} 0 0)
VC2P3 c2ps1 c2ps2 sin(0 {ck3} 12g {tzero+62.5p} 0 0)
VC2P5 c2ps2 c2ps3 sin(0 {ck5} 20g {tzero+62.5p} 0 0)
VC2P7 c2ps3 c2m sin(0 {ck7} 28g {tzero+62.5p} 0 0)
VC2N1 c2ns c2ns1 sin(0 {-ck1} 4g {tzero+62.5p} 0 0)
VC2N3 c2ns1 c2ns2 sin(0 {-ck3} 12g {tzero+62.5p} 0 0)
VC2N5 c2ns2 c2ns3 sin(0 {-ck5} 20g {tzero+62.5p} 0 0)
VC2N7 c2ns3 c2m sin(0 {-ck7} 28g {tzero+62.5p} 0 0)
VC0M c0m vccb -0.15
VC2M c2m vccb -0.15
VC3M c3m vccb -0.15
RC0P c0ps c0p 50
RC0N c0ns c0n 50
RC2P c2ps c2p 50
RC2N c2ns c2n 50
RC3P c3ps c3p 50
RC3N c3ns c3n 50

* PRBS data at 4 Gb/s through 50 ohm, written by the control section
VDAP daps vccb pwl(0 0 1n 0)
VDAN dans vccb pwl(0 0 1n 0)
VDBP dbps vccb pwl(0 0 1n 0)
VDBN dbns vccb pwl(0 0 1n 0)
RDAP daps dasp 50
RDAN dans dasn 50
RDBP dbps dbsp 50
RDBN dbns dbsn 50

* Clock buffers: pair 0 for the divider, pair 3 and pair 2 inverted for the data latches
XB0 c0p c0n k0p k0n vbh vgn vccb vddb 0 clk_buf
XB3 c3p c3n k3p k3n vbh vgn vccb vddb 0 clk_buf
XB6 c2n c2p k6p k6n vbh vgn vccb vddb 0 clk_buf
XCK0P k0p 0 cparasitic c=20f          ; 100 um
XCK0N k0n 0 cparasitic c=20f          ; 100 um
XCK3P k3p 0 cparasitic c=20f          ; 100 um
XCK3N k3n 0 cparasitic c=20f          ; 100 um
XCK6P k6p 0 cparasitic c=20f          ; 100 um
XCK6N k6n 0 cparasitic c=20f          ; 100 um

* Data latches
* Stream A changes when pair 3 opens its latch, as the realigned D0 and D1 do (368.75 ps), and
* stream B when pair 2 inverted opens its latch, as D3 does (212.5 ps). Together they span the
* data window of the slice at every corner.
XRA dasp dasn k3p k3n dap dan vbh vgn vccb vddb 0 realign
XRB dbsp dbsn k6p k6n dbp dbn vbh vgn vccb vddb 0 realign
XCDAP dap 0 cparasitic c=20f          ; 100 um
XCDAN dan 0 cparasitic c=20f          ; 100 um
XCDBP dbp 0 cparasitic c=20f          ; 100 um
XCDBN dbn 0 cparasitic c=20f          ; 100 um

* Divider and the five 1:2 demultiplexers on its clock, three of them on fixed data as loads
VST1 st1 vcml -0.25
XDIV k0p k0n dvp dvn vbh vgn vcdv vddx 0 cml_div2
XDA dap dan dvp dvn a0p a0n a1p a1n vbh vgn vcml vddx 0 cml_demux2
XDB dbp dbn dvp dvn b0p b0n b1p b1n vbh vgn vcml vddx 0 cml_demux2
XDC vcml st1 dvp dvn c0p c0n c1p c1n vbh vgn vcml vddx 0 cml_demux2
XDD vcml st1 dvp dvn d0p d0n d1p d1n vbh vgn vcml vddx 0 cml_demux2
XDE vcml st1 dvp dvn e0p e0n e1p e1n vbh vgn vcml vddx 0 cml_demux2

* Converters
* The clock converter follows the divider edge that launches the data. The CMOS clock drivers
* delay it by about 230 ps more than the data, which brings it to mid-bit at the first stage.
XVK dvp dvn ckc vbh vgn vccx vddx 0 cml2cmos
XVA0 a0p a0n sa0 vbh vgn vccx vddx 0 cml2cmos
XVA1 a1p a1n sa1 vbh vgn vccx vddx 0 cml2cmos

* CMOS divider chain and the 1:8 demultiplexer on stream A0
XD8 ckc ckout clk250 vddl 0 cmos_div8
XDM sa0 ckout clk250 w0 w1 w2 w3 w4 w5 w6 w7 vddm 0 cmos_demux8
XCW0 w0 0 cparasitic c=10f            ; 50 um to the logic
XCW1 w1 0 cparasitic c=10f            ; 50 um
XCW2 w2 0 cparasitic c=10f            ; 50 um
XCW3 w3 0 cparasitic c=10f            ; 50 um
XCW4 w4 0 cparasitic c=10f            ; 50 um
XCW5 w5 0 cparasitic c=10f            ; 50 um
XCW6 w6 0 cparasitic c=10f            ; 50 um
XCW7 w7 0 cparasitic c=10f            ; 50 um

* First stage of the other stream
XFA1 sa1 ckout fa1 vddb 0 cmos_dff

.control

* Generate PRBS7, x^7 + x^6 + 1 from the all-ones seed
let prbs = vector(127) * 0
let k = 0
while k lt 127
  if k lt 7
    let prbs[k] = 1
  else
    let prbs[k] = prbs[k-6] + prbs[k-7] - 2 * prbs[k-6] * prbs[k-7]
  end
  let k = k + 1
end

* Write both sources, with edges while their latches are opaque
let tstop = 107n
let nbit = floor((tstop - tzero) / 250p)
let pap = vector(4 * nbit - 2) * 0
let pan = vector(4 * nbit - 2) * 0
let pbp = vector(4 * nbit - 2) * 0
let pbn = vector(4 * nbit - 2) * 0
let pap[1] = -0.3 * (1 - prbs[0])
let pan[1] = -0.3 * prbs[0]
let pbp[1] = -0.3 * (1 - prbs[40])
let pbn[1] = -0.3 * prbs[40]
let j = 1
while j lt nbit
  let i = 4 * j - 2
  let pap[i] = tzero + j * 250p + 55p
  let pbp[i] = tzero + j * 250p + 120p
  let pap[i+2] = pap[i] + 20p
  let pbp[i+2] = pbp[i] + 20p
  let pan[i] = pap[i]
  let pan[i+2] = pap[i+2]
  let pbn[i] = pbp[i]
  let pbn[i+2] = pbp[i+2]
  let xa0 = prbs[(j - 1) % 127]
  let xa1 = prbs[j % 127]
  let xb0 = prbs[(j + 39) % 127]
  let xb1 = prbs[(j + 40) % 127]
  let pap[i+1] = -0.3 * (1 - xa0)
  let pap[i+3] = -0.3 * (1 - xa1)
  let pan[i+1] = -0.3 * xa0
  let pan[i+3] = -0.3 * xa1
  let pbp[i+1] = -0.3 * (1 - xb0)
  let pbp[i+3] = -0.3 * (1 - xb1)
  let pbn[i+1] = -0.3 * xb0
  let pbn[i+3] = -0.3 * xb1
  let j = j + 1
end
alter @vdap[pwl] = pap
alter @vdan[pwl] = pan
alter @vdbp[pwl] = pbp
alter @vdbn[pwl] = pbn
echo "demux: PRBS7 written, $&nbit bits a stream"

* List the devices of the CML blocks and save their junction voltages with the waveforms
* VCE is taken across the intrinsic junctions, a few mV below the terminal value.
set hbts = ( )
set nmos = ( )
set pmos = ( )
foreach inst xda xdb xdc xdd xde
  foreach latch xl1 xl2 xl3 xl4 xl5
    foreach dev xq1 xq2 xq3 xq4 xq5 xq6
      set hbts = ( $hbts {$inst}.{$latch}.{$dev} )
    end
    set nmos = ( $nmos {$inst}.{$latch}.xm1 )
  end
end
foreach latch xl1 xl2
  foreach dev xq1 xq2 xq3 xq4 xq5 xq6
    set hbts = ( $hbts xdiv.{$latch}.{$dev} )
  end
  set nmos = ( $nmos xdiv.{$latch}.xm1 )
end
foreach dev xq1 xq2 xq3 xq4 xq5 xq6 xq7
  set hbts = ( $hbts xdiv.$dev )
end
foreach inst xvk xva0 xva1
  foreach dev xq1 xq2 xq3
    set hbts = ( $hbts {$inst}.{$dev} )
  end
  foreach dev xm1 xm2 xm3 xm6 xm8
    set nmos = ( $nmos {$inst}.{$dev} )
  end
  foreach dev xm4 xm5 xm7 xm9
    set pmos = ( $pmos {$inst}.{$dev} )
  end
end
save time vgn k0p k0n dvp dvn dap dan dbp dbn sa0 xdm.cks clk250 vddl vcml
save w0 w1 w2 w3 w4 w5 w6 w7 i(vcdv) i(vcml) i(vccx) i(vddx) i(vddl) i(vddm)
foreach dev $hbts
  save @q.{$dev}.qnpn13g2[vbe] @q.{$dev}.qnpn13g2[vbc]
end
foreach dev $nmos
  save @n.{$dev}.nsg13_lv_nmos[vds] @n.{$dev}.nsg13_lv_nmos[vgs] @n.{$dev}.nsg13_lv_nmos[vsb]
end
foreach dev $pmos
  save @n.{$dev}.nsg13_lv_pmos[vds] @n.{$dev}.nsg13_lv_pmos[vgs] @n.{$dev}.nsg13_lv_pmos[vsb]
end

* Hold the step at 5 ps, because with longer steps the self-heating node of an npn13G2 can
* turn NaN at a clock edge and stop the run.
echo "demux: transient from power-up to $&tstop s"
tran 5p $&tstop 0 5p uic

* Windows: words from tsettle, when vgn is within 10 mV of its final value at every corner,
* and delays, margins and power over the last 32 ns. Edges closer than 3 ns to the end are left
* out, so that every search for a following edge succeeds.
let tsettle = 30n
let tfig = tstop - 32n
let tend = tstop - 3n
let tv = time
let npts = length(tv)
let i0 = mean(tv lt tsettle) * npts
let if0 = mean(tv lt tfig) * npts
let vhalf = vddl[npts - 1] / 2
echo "demux: words from $&tsettle s, delays, margins and power from $&tfig s"

* How far vgn still is from its final value when the words start
let vgn_settle_mv = abs(vgn[i0] - vgn[npts - 1]) * 1e3
echo "vgn_settle_mv = $&vgn_settle_mv"

* Signals whose zero crossings are timed
let s_ck0 = v(k0p) - v(k0n)
let s_div = v(dvp) - v(dvn)
let s_da = v(dap) - v(dan)
let s_db = v(dbp) - v(dbn)
let s_sa0 = v(sa0) - vhalf
let s_cks = v(xdm.cks) - vhalf
let s_clk = v(clk250) - vhalf

* Count edges in the figure window
let ie = mean(tv lt tend) * npts
foreach sig s_ck0 s_div s_da s_db s_sa0 s_cks
  let y = $sig
  let up = y[if0 + 1, ie] gt 0
  let was = y[if0, ie - 1] gt 0
  let n_up_$sig = mean(up gt was) * (ie - if0)
  let n_any_$sig = mean(up ne was) * (ie - if0)
  let nedge = n_any_$sig
  echo "demux: $sig has $&nedge edges in the figure window"
end

* Divider delay, pair 0 buffer rising to the next divider edge at the demultiplexer pins
let tsum = 0
let k = 1
while k le n_up_s_ck0
  meas tran t_ck when s_ck0=0 rise=$&k td=$&tfig > /dev/null
  meas tran t_dv when s_div=0 cross=1 td=$&t_ck > /dev/null
  let tsum = tsum + t_dv - t_ck
  let k = k + 1
end
if n_up_s_ck0 gt 0
  let tdiv_ps = tsum / n_up_s_ck0 * 1e12
  echo "tdiv_ps = $&tdiv_ps"
else
  echo "demux: no pair 0 edge in the window, tdiv_ps not measured"
end

* CML captures: every divider edge captures in one branch of the demultiplexer
* Setup is taken from each data edge to the next divider edge, hold from each divider edge to the
* next data edge. Stream B sets the setup and stream A the hold.
let setup_cml = 1
let hold_cml = 1
foreach sig s_da s_db
  let nd = n_any_$sig
  let k = 1
  while k le nd
    meas tran t_d when $sig=0 cross=$&k td=$&tfig > /dev/null
    meas tran t_c when s_div=0 cross=1 td=$&t_d > /dev/null
    if t_c - t_d lt setup_cml
      let setup_cml = t_c - t_d
    end
    let k = k + 1
  end
end
let k = 1
while k le n_any_s_div
  meas tran t_c when s_div=0 cross=$&k td=$&tfig > /dev/null
  foreach sig s_da s_db
    meas tran t_d when $sig=0 cross=1 td=$&t_c > /dev/null
    if t_d - t_c lt hold_cml
      let hold_cml = t_d - t_c
    end
  end
  let k = k + 1
end
let nd = n_any_s_da + n_any_s_db
if n_any_s_da gt 0 and n_any_s_db gt 0
  let setup_cml_ps = setup_cml * 1e12
  let hold_cml_ps = hold_cml * 1e12
  echo "demux: $&nd CML data edges against $&n_any_s_div divider edges"
  echo "setup_cml_ps = $&setup_cml_ps"
  echo "hold_cml_ps = $&hold_cml_ps"
else
  echo "demux: a data stream has no edge in the window, CML margins not measured"
end

* CMOS first stage: the rising clock at the flip-flop pin against the converted data
let setup_cmos = 1
let hold_cmos = 1
let k = 1
while k le n_any_s_sa0
  meas tran t_d when s_sa0=0 cross=$&k td=$&tfig > /dev/null
  meas tran t_c when s_cks=0 rise=1 td=$&t_d > /dev/null
  if t_c - t_d lt setup_cmos
    let setup_cmos = t_c - t_d
  end
  let k = k + 1
end
let k = 1
while k le n_up_s_cks
  meas tran t_c when s_cks=0 rise=$&k td=$&tfig > /dev/null
  meas tran t_d when s_sa0=0 cross=1 td=$&t_c > /dev/null
  if t_d - t_c lt hold_cmos
    let hold_cmos = t_d - t_c
  end
  let k = k + 1
end
if n_any_s_sa0 gt 0
  let setup_cmos_ps = setup_cmos * 1e12
  let hold_cmos_ps = hold_cmos * 1e12
  echo "demux: $&n_any_s_sa0 CMOS data edges against $&n_up_s_cks clock edges"
  echo "setup_cmos_ps = $&setup_cmos_ps"
  echo "hold_cmos_ps = $&hold_cmos_ps"
else
  echo "demux: no CMOS data edge in the window, CMOS margins not measured"
end

* Sample each word 2 ns after CLK250 rises, bit b of the word from output w<b>
let tlast = tstop - 2.5n
let up = s_clk[i0 + 1, npts - 1] gt 0
let was = s_clk[i0, npts - 2] gt 0
let nclk = mean(up gt was) * (npts - 1 - i0)
let words = vector(nclk + 2) * 0
let nword = 0
let k = 1
while k le nclk
  meas tran t_w when s_clk=0 rise=$&k td=$&tsettle > /dev/null
  if t_w + 2n le tlast
    let ts = t_w + 2n
    let b = 0
    foreach q w0 w1 w2 w3 w4 w5 w6 w7
      meas tran v_q find v($q) at=$&ts > /dev/null
      if v_q gt vhalf
        let words[nword] = words[nword] + 2^b
      end
      let b = b + 1
    end
    let nword = nword + 1
  end
  let k = k + 1
end
echo "demux: $&nword words sampled"

* Align on the first two words, q0 the earliest bit, and hold the alignment
let align = -1
let k = 0
while k lt 127 and nword gt 1
  let hit = 1
  let b = 0
  while b lt 16
    if floor(words[floor(b / 8)] / 2^(b % 8)) % 2 ne prbs[(k + 2 * b) % 127]
      let hit = 0
      break
    end
    let b = b + 1
  end
  if hit eq 1
    let align = k
    break
  end
  let k = k + 1
end
if align lt 0
  echo "demux: the first two words match no PRBS7 offset, every compared bit counts as an error"
else
  echo "demux: aligned at PRBS7 offset $&align"
end

* Compare the following words
let bits = 0
let errors = 0
let w = 2
while w lt nword
  let b = 0
  while b lt 8
    let bits = bits + 1
    if align lt 0
      let errors = errors + 1
    else
      if floor(words[w] / 2^b) % 2 ne prbs[(align + 16 * w + 2 * b) % 127]
        let errors = errors + 1
      end
    end
    let b = b + 1
  end
  let w = w + 1
end
echo "errors = $&errors"
echo "bits = $&bits"

* Worst VCE and lv terminal voltage after settling
let vce_max = 0
foreach dev $hbts
  let vce = @q.{$dev}.qnpn13g2[vbe] - @q.{$dev}.qnpn13g2[vbc]
  if vecmax(vce[i0, npts - 1]) gt vce_max
    let vce_max = vecmax(vce[i0, npts - 1])
    set vce_dev = $dev
  end
end
echo "demux: worst VCE in $vce_dev"
echo "vce_max = $&vce_max"

* The CMOS blocks run between the 1.2 V rails, so the lv worst starts at vdd_lv
let lv_vmax = 2 * vhalf
set lv_dev = "the CMOS blocks"
foreach dev $nmos
  let vds = @n.{$dev}.nsg13_lv_nmos[vds]
  let vgs = @n.{$dev}.nsg13_lv_nmos[vgs]
  let vsb = @n.{$dev}.nsg13_lv_nmos[vsb]
  foreach pair vds vgs vsb vgs-vds vds+vsb vgs+vsb
    let x = abs($pair)
    if vecmax(x[i0, npts - 1]) gt lv_vmax
      let lv_vmax = vecmax(x[i0, npts - 1])
      set lv_dev = $dev
    end
  end
end
foreach dev $pmos
  let vds = @n.{$dev}.nsg13_lv_pmos[vds]
  let vgs = @n.{$dev}.nsg13_lv_pmos[vgs]
  let vsb = @n.{$dev}.nsg13_lv_pmos[vsb]
  foreach pair vds vgs vsb vgs-vds vds+vsb vgs+vsb
    let x = abs($pair)
    if vecmax(x[i0, npts - 1]) gt lv_vmax
      let lv_vmax = vecmax(x[i0, npts - 1])
      set lv_dev = $dev
    end
  end
end
echo "demux: worst lv terminal voltage in $lv_dev"
echo "lv_vmax = $&lv_vmax"

* Power over whole CLK250 periods of the figure window
let up = s_clk[if0 + 1, npts - 1] gt 0
let was = s_clk[if0, npts - 2] gt 0
let nrise = mean(up gt was) * (npts - 1 - if0)
meas tran t_a when s_clk=0 rise=1 td=$&tfig > /dev/null
meas tran t_b when s_clk=0 rise=$&nrise td=$&tfig > /dev/null
let span = t_b - t_a
let vcc = vcml[npts - 1]
let vlv = 2 * vhalf
meas tran q_div integ i(vcdv) from=$&t_a to=$&t_b > /dev/null
meas tran q_dmx integ i(vcml) from=$&t_a to=$&t_b > /dev/null
meas tran q_cvh integ i(vccx) from=$&t_a to=$&t_b > /dev/null
meas tran q_cvl integ i(vddx) from=$&t_a to=$&t_b > /dev/null
meas tran q_dv8 integ i(vddl) from=$&t_a to=$&t_b > /dev/null
meas tran q_dm8 integ i(vddm) from=$&t_a to=$&t_b > /dev/null
let p_div = -q_div * vcc / span * 1e3
let p_dmx = -q_dmx * vcc / span * 1e3
let p_cnv = -(q_cvh * vcc + q_cvl * vlv) / span * 1e3
let p_dv8 = -q_dv8 * vlv / span * 1e3
let p_dm8 = -q_dm8 * vlv / span * 1e3
echo "demux: cml_div2 $&p_div mW, five cml_demux2 $&p_dmx mW, three cml2cmos $&p_cnv mW (both supplies)"
echo "demux: cmos_div8 $&p_dv8 mW, cmos_demux8 $&p_dm8 mW"
let pcml_mw = p_div + p_dmx + p_cnv
let pcmos_mw = p_dv8 + p_dm8
echo "pcml_mw = $&pcml_mw"
echo "pcmos_mw = $&pcmos_mw"
rusage time
.endc

.end
