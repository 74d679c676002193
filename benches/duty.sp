duty: ring + first buffer + clkbuf into the converter's 150 fF, duty cycle at the pin at 1.1 and 0.9 GHz
* cells: vtoi vco clkbuf div2
.option method=trap
.options klu
* One transient: power-up, three readings of ck (2 periods each), a stop where band and vctrl are
* found for both targets, then the two measured points (Benches, duty). Settles measured at ss and tt:
* tr0: band 0 at VDD/2 timed from 14 ns after power-up (within 0.3% of its settled value)
* tb8: band 8 (bit 3 on); tr8: timed 5 ns later (within 0.1%)
* tvc: vctrl to 0.6 VDD in 1 ns; trh: timed 8 ns later (within 0.15%: Kv/f within 3%)
* tstop: the search ends; each reading's window ends before the next change (checked)
* sp1: 1.1 GHz point to its window: clkbuf's coupling node (Rf Cc 7 to 9 ns); duty within 0.01 pt of 40 ns
* sp2: 0.9 GHz point to its window, as the bench had
.param tr0=14n tb8=17n tr8=22n tvc=26.5n trh=34.5n tstop=39n sp1=20n sp2=10n
Vr vr 0 {vdd}
Vdd VDD 0 PWL(0 0 2n {vdd})
Vddo VDDO 0 PWL(0 0 2n {vdd})
Ven en 0 PWL(0 0 2n {vdd})
* band 0 at power-up, band 8 from tb8; the measured points written at tstop
Vb3 band3 0 PWL(0 0 {tb8} 0 {tb8+50p} {vdd})
Vb2 band2 0 PWL(0 0)
Vb1 band1 0 PWL(0 0)
Vb0 band0 0 PWL(0 0)
* vctrl VDD/2, then 0.6 VDD from tvc
Vc vctrl 0 PWL(0 {vdd/2} {tvc} {vdd/2} {tvc+1n} {0.6*vdd})
Xvtoi vctrl en nbias pbias VDD 0 vtoi
Xvco nbias pbias band3 band2 band1 band0 en ck VDD 0 vco
* clkbuf on its own supply
Xbuf ck en clk_out VDDO 0 clkbuf
Cload clk_out 0 150f
* prescaler and wire loads
Xpre ck en q VDD 0 div2
Cw_q q 0 10f
Cw_ck ck 0 10f
Cw_nb nbias 0 10f
Cw_pb pbias 0 10f
* the schedule, read by the control section
Vt1 t1 0 {tr0}
Vt2 t2 0 {tb8}
Vt3 t3 0 {tr8}
Vt4 t4 0 {tvc}
Vt5 t5 0 {trh}
Vt6 t6 0 {tstop}
Vt7 t7 0 {sp1}
Vt8 t8 0 {sp2}
.control
op
let vvo = v(vr)
set vvs = "$&vvo"
let x = v(t1)
set tr0 = "$&x"
let x = v(t2)
set tb8 = "$&x"
let x = v(t3)
set tr8 = "$&x"
let x = v(t4)
set tvc = "$&x"
let x = v(t5)
set trh = "$&x"
let x = v(t6)
set tstop = "$&x"
let x = v(t7)
set sp1 = "$&x"
let x = v(t8)
set sp2 = "$&x"
setplot const
let vv = $vvs
let vh = 0.5*vv
set vhs = "$&vh"
* results vector r
let r = 0*vector(20)
let tg = vector(2)
let tg[0] = 1.1e9
let tg[1] = 0.9e9
* 18 ps: 50 a cycle at 1.1 GHz
stop when time > $tstop
tran 18.18p 200n 0 18.18p
* the readings, 2 periods each
meas tran pa trig v(ck) val=$vhs rise=1 td=$tr0 targ v(ck) val=$vhs rise=3 td=$tr0
meas tran pb trig v(ck) val=$vhs rise=1 td=$tr8 targ v(ck) val=$vhs rise=3 td=$tr8
meas tran pc trig v(ck) val=$vhs rise=1 td=$trh targ v(ck) val=$vhs rise=3 td=$trh
let r[0] = 2/pa
let r[1] = 2/pb
let r[2] = 2/pc
* each reading ends before the next change, or every figure fails
meas tran ea when v(ck)=$vhs rise=3 td=$tr0
meas tran eb when v(ck)=$vhs rise=3 td=$tr8
meas tran ec when v(ck)=$vhs rise=3 td=$trh
let nover = 0
if ea > $tb8
  let nover = nover + 1
end
if eb > $tvc
  let nover = nover + 1
end
if ec > $tstop
  let nover = nover + 1
end
let f0 = r[0]
let f8 = r[1]
let f8h = r[2]
* band: 1/f linear in code
let dinv = (1/f8 - 1/f0)/8
let kvf = ln(f8h/f8)/(0.1*vv)
let x = f0/1e9
echo "search_f_band0_ghz = $&x"
let x = f8/1e9
echo "search_f_band8_ghz = $&x"
echo "search_kv_over_f_per_v = $&kvf"
let j = 0
while j < 2
  let ft = tg[j]
  let bc = floor((1/ft - 1/f0)/dinv + 0.5)
  if bc < 0
    let bc = 0
  end
  if bc > 15
    let bc = 15
  end
  let fb = 1/(1/f0 + bc*dinv)
* vctrl from Kv/f, in the window
  let vcj = vh + ln(ft/fb)/kvf
  if vcj < 0.5
    let vcj = 0.5
  end
  if vcj > vv - 0.5
    let vcj = vv - 0.5
  end
  let r[3 + 2*j] = bc
  let r[4 + 2*j] = vcj
  let j = j + 1
end
* the points from the stop: 1.1 GHz at ts1, 0.9 GHz at ts2
let ts1 = $tstop
let ta1 = ts1 + $sp1
let ts2 = ta1 + 12e-9
let ta2 = ts2 + $sp2
let tend = ta2 + 12e-9
let b8 = vv
let q = r[3]
let a0 = q - 2*floor(q/2)
let q = floor(q/2)
let a1 = q - 2*floor(q/2)
let q = floor(q/2)
let a2 = q - 2*floor(q/2)
let a3 = floor(q/2)
let q = r[5]
let c0 = q - 2*floor(q/2)
let q = floor(q/2)
let c1 = q - 2*floor(q/2)
let q = floor(q/2)
let c2 = q - 2*floor(q/2)
let c3 = floor(q/2)
let tb8v = $tb8
let tvcv = $tvc
* band bits: 50 ps edges
let w3 = vector(14)
let w2 = vector(10)
let w1 = vector(10)
let w0 = vector(10)
let w3[2] = tb8v
let w3[4] = tb8v + 50e-12
let w3[5] = vv
let w3[6] = ts1
let w3[7] = vv
let w3[8] = ts1 + 50e-12
let w3[9] = a3*vv
let w3[10] = ts2
let w3[11] = a3*vv
let w2[2] = ts1
let w1[2] = ts1
let w0[2] = ts1
let w2[4] = ts1 + 50e-12
let w1[4] = ts1 + 50e-12
let w0[4] = ts1 + 50e-12
let w2[5] = a2*vv
let w1[5] = a1*vv
let w0[5] = a0*vv
let w2[6] = ts2
let w1[6] = ts2
let w0[6] = ts2
let w2[7] = a2*vv
let w1[7] = a1*vv
let w0[7] = a0*vv
let w2[8] = ts2 + 50e-12
let w1[8] = ts2 + 50e-12
let w0[8] = ts2 + 50e-12
let w2[9] = c2*vv
let w1[9] = c1*vv
let w0[9] = c0*vv
let w3[12] = ts2 + 50e-12
let w3[13] = c3*vv
* vctrl: 1 ns ramps
let wc = vector(14)
let wc[1] = vh
let wc[2] = tvcv
let wc[3] = vh
let wc[4] = tvcv + 1e-9
let wc[5] = 0.6*vv
let wc[6] = ts1
let wc[7] = 0.6*vv
let wc[8] = ts1 + 1e-9
let wc[9] = r[4]
let wc[10] = ts2
let wc[11] = r[4]
let wc[12] = ts2 + 1e-9
let wc[13] = r[6]
alter @vb3[pwl] = w3
alter @vb2[pwl] = w2
alter @vb1[pwl] = w1
alter @vb0[pwl] = w0
alter @vc[pwl] = wc
delete all
stop when time > $&tend
resume
let j = 0
while j < 2
  if j = 0
    let tdv = ta1
    let np = 10
    set tag = f1p1
  else
    let tdv = ta2
    let np = 8
    set tag = f0p9
  end
  set tds = "$&tdv"
  set nps = "$&np"
* clk_out high time, whole periods
  meas tran to0 when v(clk_out)=$vhs rise=1 td=$tds
  let tos = to0
  let shi = 0
  let k = 1
  while k <= np
    set ks = "$&k"
    meas tran tra when v(clk_out)=$vhs rise=$ks td=$tds
    set tras = "$&tra"
    meas tran tfa when v(clk_out)=$vhs fall=1 td=$tras
    let shi = shi + (tfa - tra)
    let k = k + 1
  end
  let kk = np + 1
  set kks = "$&kk"
  meas tran toe when v(clk_out)=$vhs rise=$kks td=$tds
  let duty = 100*shi/(toe - to0)
* a window that ends after the next change fails the figure
  if j = 0
    let tnext = ts2
  else
    let tnext = tend
  end
  if toe > tnext
    let nover = nover + 1
  end
  if nover > 0
    let duty = 0
  end
* ck duty, same periods
  let shc = 0
  let k = 1
  while k <= np
    set ks = "$&k"
    meas tran tcr when v(ck)=$vhs rise=$ks td=$tds
    set tcrs = "$&tcr"
    meas tran tcf when v(ck)=$vhs fall=1 td=$tcrs
    let shc = shc + (tcf - tcr)
    let k = k + 1
  end
  meas tran tc0 when v(ck)=$vhs rise=1 td=$tds
  meas tran tce when v(ck)=$vhs rise=$kks td=$tds
  let ckduty = 100*shc/(tce - tc0)
  let fghz = np/(tce - tc0)/1e9
  meas tran io avg i(Vddo) from=$&to0 to=$&toe
  let pmw = -1e3*io*vv
  let bc = r[3 + 2*j]
  let vcj = r[4 + 2*j]
  echo band_{$tag} = $&bc
  echo vctrl_{$tag} = $&vcj
  echo freq_{$tag}_ghz = $&fghz
  echo ck_duty_{$tag}_pct = $&ckduty
  echo p_clkbuf_{$tag}_mw = $&pmw
  echo "duty_pct = $&duty"
  let j = j + 1
end
echo windows_overrun = $&nover
.endc
.end
