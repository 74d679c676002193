osc: vtoi + vco tuning curves, 16 bands x 7 control voltages over the window 0.5 V to VDD - 0.5 V
* cells: vtoi vco
.option method=trap klu
* settle times, each measured at every corner against 40 ns (Benches, osc): worst residual
* sfirst: from power-up, 40 ppm (ss)
* sband: from a band change (bits only turned on), 143 ppm (ss)
* sstep: from a control step, 202 ppm (fs)
* tmeas: timing window: whole periods after its first rise, 2 or more down to 0.43 GHz
.param sfirst=25n sband=10n sstep=14n tmeas=7n
Vdd VDD 0 PWL(0 0 2n {vdd})
Vddb VDDB 0 PWL(0 0 2n {vdd})
Ven en 0 PWL(0 0 2n {vdd})
* vctrl and band bits: PWL written by the control section
Vc vctrl 0 PWL(0 0.5)
Vb0 band0 0 PWL(0 0)
Vb1 band1 0 PWL(0 0)
Vb2 band2 0 PWL(0 0)
Vb3 band3 0 PWL(0 0)
Vh vh 0 {vdd/2}
Vs1 s1 0 {sfirst}
Vs2 s2 0 {sband}
Vs3 s3 0 {sstep}
Vs4 s4 0 {tmeas}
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
let a1 = v(s1)
set a1s = "$&a1"
let a2 = v(s2)
set a2s = "$&a2"
let a3 = v(s3)
set a3s = "$&a3"
let a4 = v(s4)
set a4s = "$&a4"
* results in const: every plot sees it
setplot const
let vddv = 2*$vhs
let sfirst = $a1s
let sband = $a2s
let sstep = $a3s
let tmeas = $a4s
* control points: the window's ends, 0.4, 0.5, 0.6 VDD
* the window's ends, the trim's levels 0.3 and 0.7 VDD (the logic's tuning table), and 0.4 to 0.6 VDD
let nv = 7
let vcs = vector(7)
let vcs[0] = 0.5
let vcs[1] = 0.3*vddv
let vcs[2] = 0.4*vddv
let vcs[3] = 0.5*vddv
let vcs[4] = 0.6*vddv
let vcs[5] = 0.7*vddv
let vcs[6] = vddv - 0.5
* An off unit of the bank keeps the charge it held when its switch
* opened: a band reads as after power-up only if none of its off
* bits was on before. Six chains, bits only turned on along each
* (the 4-bit codes in symmetric chains), one power-up a chain.
compose chb values 0 1 3 7 15 2 6 14 4 5 13 8 9 11 10 12
compose chn values 5 3 3 3 1 1
let npt = 112
let fr = 0*vector(112)
let pr = 0*vector(112)
let pv = 0*vector(112)
let pc = vector(200)
let pb0 = vector(20)
let pb1 = vector(20)
let pb2 = vector(20)
let pb3 = vector(20)
let pix = vector(35)
let pt = vector(35)
let ci = 0
let pos = 0
while ci < 6
  let nb = chn[ci]
* schedule: up the window, down in the next band
  let t = 0
  let vnow = 0.5
  let pc[0] = 0
  let pc[1] = 0.5
  let nc = 2
  let nbp = 0
  let np = 0
  let m = 0
  while m < nb
    let b = chb[pos + m]
    let q = b
    let bt0 = q - 2*floor(q/2)
    let q = floor(q/2)
    let bt1 = q - 2*floor(q/2)
    let q = floor(q/2)
    let bt2 = q - 2*floor(q/2)
    let bt3 = floor(q/2)
    if m = 0
      let tw = sfirst
    else
* bits on in 100 ps
      let pb0[nbp] = t
      let pb1[nbp] = t
      let pb2[nbp] = t
      let pb3[nbp] = t
      let pb0[nbp+1] = pb0[nbp-1]
      let pb1[nbp+1] = pb1[nbp-1]
      let pb2[nbp+1] = pb2[nbp-1]
      let pb3[nbp+1] = pb3[nbp-1]
      let nbp = nbp + 2
      let t = t + 1e-10
      let tw = sband - 1e-10
    end
    let pb0[nbp] = t
    let pb1[nbp] = t
    let pb2[nbp] = t
    let pb3[nbp] = t
    let pb0[nbp+1] = bt0*vddv
    let pb1[nbp+1] = bt1*vddv
    let pb2[nbp+1] = bt2*vddv
    let pb3[nbp+1] = bt3*vddv
    let nbp = nbp + 2
    let j = 0
    while j < nv
      let k = j
      if m - 2*floor(m/2) = 1
        let k = nv - 1 - j
      end
      if j > 0
* control step: 1 ns ramp
        let pc[nc] = t
        let pc[nc+1] = vnow
        let vnow = vcs[k]
        let pc[nc+2] = t + 1e-9
        let pc[nc+3] = vnow
        let nc = nc + 4
        let tw = sstep
      end
      let pix[np] = b*nv + k
      let pt[np] = t + tw
      let np = np + 1
      let t = t + tw + tmeas
      let j = j + 1
    end
    let m = m + 1
  end
  let tend = t
* last values hold to the end
  let pc[nc] = tend
  let pc[nc+1] = vnow
  let nc = nc + 2
  let pb0[nbp] = tend
  let pb1[nbp] = tend
  let pb2[nbp] = tend
  let pb3[nbp] = tend
  let pb0[nbp+1] = pb0[nbp-1]
  let pb1[nbp+1] = pb1[nbp-1]
  let pb2[nbp+1] = pb2[nbp-1]
  let pb3[nbp+1] = pb3[nbp-1]
  let nbp = nbp + 2
  let lc = nc - 1
  let lb = nbp - 1
  let wc = pc[0,$&lc]
  let wb0 = pb0[0,$&lb]
  let wb1 = pb1[0,$&lb]
  let wb2 = pb2[0,$&lb]
  let wb3 = pb3[0,$&lb]
  alter @vc[pwl] = wc
  alter @vb0[pwl] = wb0
  alter @vb1[pwl] = wb1
  alter @vb2[pwl] = wb2
  alter @vb3[pwl] = wb3
  save v(ck) vdd#branch vddb#branch
* 10 ps: 50 a cycle to 2 GHz
  tran 10p $&tend 0 10p
  let n = 0
  while n < np
    let idx = pix[n]
    let tas = pt[n]
* a failed measure keeps its value
    let t1 = -1
    let t2 = 0
    meas tran t1 when v(ck)=$vhs rise=1 td=$&tas
    meas tran t2 when v(ck)=$vhs rise=2 td=$&tas
* whole periods that fit in the window, 2 or more
    let nper = floor((tas + tmeas - t1)/(t2 - t1) - 0.05)
    if t1 > tas
      if nper >= 2
        let n1 = nper + 1
        meas tran tn when v(ck)=$vhs rise=$&n1 td=$&tas
* a time as meas keeps it has 7 digits: time the periods as one interval
        meas tran tp trig v(ck) val=$vhs rise=1 td=$&tas targ v(ck) val=$vhs rise=$&n1 td=$&tas
        if tn < tas + tmeas
          let fr[idx] = nper/tp/1e9
          meas tran iring avg i(vdd) from=$&t1 to=$&tn
          meas tran ibias avg i(vddb) from=$&t1 to=$&tn
          let pr[idx] = -iring*vddv*1000
          let pv[idx] = -ibias*vddv*1000
        end
      end
    end
    let n = n + 1
  end
  let pos = pos + nb
  let ci = ci + 1
end
* the figures
let k = 0
while k < nv
  set ks = "$&k"
  let vk = vcs[k]
  echo vctrl_v{$ks}_v = $&vk
  let k = k + 1
end
let b = 0
while b < 16
  set bs = "$&b"
  let k = 0
  while k < nv
    set ks = "$&k"
    let idx = b*nv + k
    let fg = fr[idx]
    let pg = pr[idx]
    echo f_b{$bs}_v{$ks}_ghz = $&fg
    echo p_b{$bs}_v{$ks}_mw = $&pg
    if b = 0
      let pvg = pv[idx]
      echo p_vtoi_v{$ks}_mw = $&pvg
    end
    let k = k + 1
  end
  let b = b + 1
end
* an untimed point fails every figure, as does a curve that does not rise
let nfail = 0
let nmono = 0
let q = 0
while q < npt
  if fr[q] <= 0
    let nfail = nfail + 1
  end
  if q - nv*floor(q/nv) > 0
    if fr[q] <= fr[q-1]
      let nmono = nmono + 1
    end
  end
  let q = q + 1
end
let fmin = 99
let fmax = 0
let ovl = -100
let stepmax = 100
let kvfmin = 0
let kvfmax = 0
let kvdev = 0
* summary figures
if nfail + nmono = 0
  let fmin = fr[15*nv]
  let fmax = fr[nv-1]
  let ovl = 1000
  let stepmax = 0
  let kvfmin = 1000
  let km = floor(nv/2)
  let b = 0
  while b < 16
    let lo = fr[b*nv]
    let hi = fr[b*nv+nv-1]
    let kvc = (hi - lo)/(vcs[nv-1] - vcs[0])
    let j = 0
    while j < nv - 1
      let fa = fr[b*nv+j]
      let fb = fr[b*nv+j+1]
      let dv = vcs[j+1] - vcs[j]
      let kvf = (fb - fa)/dv/fb
      if kvf < kvfmin
        let kvfmin = kvf
      end
      if kvf > kvfmax
        let kvfmax = kvf
      end
* Kv flatness: segment slope against the window's chord
      let dk = abs((fb - fa)/dv/kvc - 1)
      if dk > kvdev
        let kvdev = dk
      end
      let j = j + 1
    end
    if b < 15
      let lo2 = fr[(b+1)*nv]
      let hi2 = fr[(b+1)*nv+nv-1]
      let span = max(hi - lo, hi2 - lo2)
      let ov = 100*(hi2 - lo)/span
      if ov < ovl
        let ovl = ov
      end
      let st = 100*(fr[b*nv+km]/fr[(b+1)*nv+km] - 1)
      if st > stepmax
        let stepmax = st
      end
    end
    let b = b + 1
  end
end
echo osc_failed_points = $&nfail
echo osc_not_rising_steps = $&nmono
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
