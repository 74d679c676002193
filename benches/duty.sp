duty: ring + first buffer + clkbuf into the converter's 150 fF, duty cycle at the pin at 1.1 and 0.9 GHz
* cells: vtoi vco clkbuf div2
.option method=trap
.options klu
.param b3a=0 b2a=0 b1a=0 b0a=0 b3b=1 b2b=0 b1b=0 b0b=0 tsw=36n vca=0.9 vcb=1.08 tvc=49n
Vr vr 0 {vdd}
Vdd VDD 0 PWL(0 0 2n {vdd})
Vddo VDDO 0 PWL(0 0 2n {vdd})
Ven en 0 PWL(0 0 2n {vdd})
* band a, then b from tsw
* vctrl vca, then vcb from tvc
Vb3 band3 0 PWL(0 {b3a*vdd} {tsw} {b3a*vdd} {tsw+50p} {b3b*vdd})
Vb2 band2 0 PWL(0 {b2a*vdd} {tsw} {b2a*vdd} {tsw+50p} {b2b*vdd})
Vb1 band1 0 PWL(0 {b1a*vdd} {tsw} {b1a*vdd} {tsw+50p} {b1b*vdd})
Vb0 band0 0 PWL(0 {b0a*vdd} {tsw} {b0a*vdd} {tsw+50p} {b0b*vdd})
Vc vctrl 0 PWL(0 {vca} {tvc} {vca} {tvc+1n} {vcb})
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
.control
op
let vvo = v(vr)
set vvs = "$&vvo"
setplot const
let vv = $vvs
let vh = 0.5*vv
set vhs = "$&vh"
* results vector r
let r = 0*vector(20)
let tg = vector(2)
let tg[0] = 1.1e9
let tg[1] = 0.9e9
* A: search band and vctrl
alterparam b3a = 0
alterparam b3b = 1
alterparam tsw = 36n
alterparam vca = $&vh
let vcs = 0.6*vv
alterparam vcb = $&vcs
alterparam tvc = 49n
reset
* 18 ps: 50 a cycle at 1.1 GHz
tran 18.18p 64n 0 18.18p
meas tran ta0 when v(ck)=$vhs rise=1 td=28n
meas tran ta6 when v(ck)=$vhs rise=5 td=28n
meas tran tb0 when v(ck)=$vhs rise=1 td=40n
meas tran tb6 when v(ck)=$vhs rise=5 td=40n
meas tran tc0 when v(ck)=$vhs rise=1 td=53n
meas tran tc6 when v(ck)=$vhs rise=5 td=53n
let r[0] = 4/(ta6 - ta0)
let r[1] = 4/(tb6 - tb0)
let r[2] = 4/(tc6 - tc0)
let f0 = r[0]
let f8 = r[1]
let f8h = r[2]
* band: 1/f linear in code
let dinv = (1/f8 - 1/f0)/8
let kvf = ln(f8h/f8)/(0.1*vv)
echo "search_f_band0_ghz = $&f0"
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
* B: measure at both targets
let q = r[3]
let bt0 = q - 2*floor(q/2)
let q = floor(q/2)
let bt1 = q - 2*floor(q/2)
let q = floor(q/2)
let bt2 = q - 2*floor(q/2)
let bt3 = floor(q/2)
alterparam b0a = $&bt0
alterparam b1a = $&bt1
alterparam b2a = $&bt2
alterparam b3a = $&bt3
let q = r[5]
let bt0 = q - 2*floor(q/2)
let q = floor(q/2)
let bt1 = q - 2*floor(q/2)
let q = floor(q/2)
let bt2 = q - 2*floor(q/2)
let bt3 = floor(q/2)
alterparam b0b = $&bt0
alterparam b1b = $&bt1
alterparam b2b = $&bt2
alterparam b3b = $&bt3
let x = r[4]
alterparam vca = $&x
let x = r[6]
alterparam vcb = $&x
alterparam tsw = 56n
alterparam tvc = 56n
reset
tran 18.18p 80n 0 18.18p
let j = 0
while j < 2
* tds after clkbuf's coupling settles
  if j = 0
    set tds = 44n
    let np = 10
    set tag = f1p1
  else
    set tds = 66n
    let np = 8
    set tag = f0p9
  end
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
.endc
.end
