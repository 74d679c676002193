osc: vtoi + vco tuning curves, 16 bands x 7 control voltages over the window 0.5 V to VDD - 0.5 V
* cells: vtoi vco
.option method=trap klu
* KLU: same figures, 6% faster
.param b0=0 b1=0 b2=0 b3=0
* staircase: settle, then window
* t0 45 ns: bias lines need 40 at sf
* ts 25 ns: bias time constant 3 ns
.param t0=45n tw=13n ts=25n tr=1n p={ts+tw}
.param v0=0.5 v1={0.3*vdd} v2={0.4*vdd} v3={0.5*vdd} v4={0.6*vdd} v5={0.7*vdd} v6={vdd-0.5}
Vdd VDD 0 PWL(0 0 2n {vdd})
Vddb VDDB 0 PWL(0 0 2n {vdd})
Ven en 0 PWL(0 0 2n {vdd})
Vc vctrl 0 PWL(0 {v0} {t0+tw} {v0} {t0+tw+tr} {v1} {t0+tw+p} {v1} {t0+tw+p+tr} {v2}
+ {t0+tw+2*p} {v2} {t0+tw+2*p+tr} {v3} {t0+tw+3*p} {v3} {t0+tw+3*p+tr} {v4}
+ {t0+tw+4*p} {v4} {t0+tw+4*p+tr} {v5} {t0+tw+5*p} {v5} {t0+tw+5*p+tr} {v6})
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vb3 band3 0 {b3*vdd}
Vh vh 0 {vdd/2}
* settle time, for the control block
Vts tset 0 {ts}
Xb vctrl en nbias pbias VDDB 0 vtoi
Xo nbias pbias band3 band2 band1 band0 en ck VDD 0 vco
* level above: divider, clkbuf, wires
Cl ck 0 25f
Cwn nbias 0 10f
Cwp pbias 0 10f
.control
op
let vhalf = v(vh)
set vhs = "$&vhalf"
let tsetv = v(tset)
set tss = "$&tsetv"
* results in const: every plot sees it
setplot const
let vddv = 2*$vhs
* point k's window
let tsv = $tss
let tend = 45e-9 + 7*13e-9 + 6*tsv
let vcs = vector(7)
let vcs[0] = 0.5
let vcs[1] = 0.3*vddv
let vcs[2] = 0.4*vddv
let vcs[3] = 0.5*vddv
let vcs[4] = 0.6*vddv
let vcs[5] = 0.7*vddv
let vcs[6] = vddv - 0.5
let fr = 0*vector(112)
let pr = 0*vector(112)
let pv = 0*vector(112)
let k = 0
* one power-up a band
while k < 16
* band bits of k
  let q = k
  let bt0 = q - 2*floor(q/2)
  let q = floor(q/2)
  let bt1 = q - 2*floor(q/2)
  let q = floor(q/2)
  let bt2 = q - 2*floor(q/2)
  let q = floor(q/2)
  let bt3 = q - 2*floor(q/2)
  alterparam b0 = $&bt0
  alterparam b1 = $&bt1
  alterparam b2 = $&bt2
  alterparam b3 = $&bt3
  reset
* reset drops the save list
  save v(ck) vdd#branch vddb#branch
* 10 ps: 50 a cycle to 2 GHz
  tran 10p $&tend 0 10p
  let j = 0
  while j < 7
    let ta = 45e-9 + j*(tsv + 13e-9)
    let tz = ta + 13e-9
* a failed measure keeps its value
    let tp = -1
    meas tran tp trig v(ck) val=$vhs td=$&ta rise=1 targ v(ck) val=$vhs td=$&ta rise=4
    meas tran iring avg i(vdd) from=$&ta to=$&tz
    meas tran ibias avg i(vddb) from=$&ta to=$&tz
    let idx = k*7 + j
    if tp > 0
      let fr[idx] = 3/tp/1e9
    end
    let pr[idx] = -iring*2*$vhs*1000
    let pv[idx] = -ibias*2*$vhs*1000
    let fg = fr[idx]
    set ks = "$&k"
    set js = "$&j"
    let pg = pr[idx]
    echo f_b{$ks}_v{$js}_ghz = $&fg
    echo p_b{$ks}_v{$js}_mw = $&pg
    if k = 0
      let pvg = pv[idx]
      echo p_vtoi_v{$js}_mw = $&pvg
    end
    let j = j + 1
  end
  let k = k + 1
end
* summary figures
let fmin = fr[15*7]
let fmax = fr[6]
let ovl = 1000
let stepmax = 0
let kvfmin = 1000
let kvfmax = 0
let kvdev = 0
let k = 0
while k < 16
  let lo = fr[k*7]
  let hi = fr[k*7+6]
  let j = 0
  while j < 6
    let fa = fr[k*7+j]
    let fb = fr[k*7+j+1]
    let dv = vcs[j+1] - vcs[j]
* under 50 mV: too short to time
    if dv > 0.05
      let kvf = (fb - fa)/dv/fb
      if kvf < kvfmin
        let kvfmin = kvf
      end
      if kvf > kvfmax
        let kvfmax = kvf
      end
    end
    let j = j + 1
  end
* Kv flatness, 0.3 to 0.7 VDD
  let kv1 = (fr[k*7+2] - fr[k*7+1])/(vcs[2] - vcs[1])
  let kv2 = (fr[k*7+3] - fr[k*7+2])/(vcs[3] - vcs[2])
  let kv3 = (fr[k*7+4] - fr[k*7+3])/(vcs[4] - vcs[3])
  let kv4 = (fr[k*7+5] - fr[k*7+4])/(vcs[5] - vcs[4])
  let kvm = (fr[k*7+5] - fr[k*7+1])/(vcs[5] - vcs[1])
  let d1 = abs(kv1/kvm - 1)
  let d2 = abs(kv2/kvm - 1)
  let d3 = abs(kv3/kvm - 1)
  let d4 = abs(kv4/kvm - 1)
  let dm = max(max(d1, d2), max(d3, d4))
  if dm > kvdev
    let kvdev = dm
  end
  if k < 15
    let lo2 = fr[(k+1)*7]
    let hi2 = fr[(k+1)*7+6]
    let span = max(hi - lo, hi2 - lo2)
    let ov = 100*(hi2 - lo)/span
    if ov < ovl
      let ovl = ov
    end
    let st = 100*(fr[k*7+3]/fr[(k+1)*7+3] - 1)
    if st > stepmax
      let stepmax = st
    end
  end
  let k = k + 1
end
* an untimed point fails every figure
let nfail = 0
let q = 0
while q < 112
  if fr[q] <= 0
    let nfail = nfail + 1
  end
  let q = q + 1
end
if nfail > 0
  let fmin = 99
  let fmax = 0
  let ovl = -100
  let stepmax = 100
  let kvfmin = 0
end
echo osc_failed_points = $&nfail
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_pct = $&ovl
echo step_max_pct = $&stepmax
echo kv_over_f_min_per_v = $&kvfmin
echo kv_over_f_max_per_v = $&kvfmax

let kvdp = 100*kvdev
echo kv_flat_dev_pct = $&kvdp
.endc
.end
