div_dev: divider: division ratio, first edge after reset, delay, power, margins, hold
* cells: div2 div23
* top: divider
.param fck = 1.1e9
* M = 8 + 4 p2 + 2 p1 + p0
.param mdev = 10
.param mb = {mdev - 8}
.param p0v = {mb - 2*floor(mb/2)}
.param p1v = {floor(mb/2) - 2*floor(mb/4)}
.param p2v = {floor(mb/4) - 2*floor(mb/8)}
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck - 50p} {1/fck})
Vrst rst 0 pulse({vdd} 0 5.291n 50p 50p 1 2)
Vp0 p0 0 {p0v*vdd}
Vp1 p1 0 {p1v*vdd}
Vp2 p2 0 {p2v*vdd}
* en high: standby hold off
X1 ck p2 p1 p0 rst vdd fdiv fcnt vdd 0 divider
* loads: the PFD and the logic
Cl_fdiv fdiv 0 10f
Cl_fcnt fcnt 0 10f
.option method=trap
.control
set noaskquit
* vectors die with their plot
* clock and release set by alter
op
let vd = v(vdd)
set vds = $&vd
set dps = 0.15e-9
* run 1: ratio, first edge, delays
foreach fm 1100 900 1400
foreach mm 9 10 11
let f = $fm*1e6
let mb = $mm - 8
let v0 = (mb - 2*floor(mb/2))*$vds
let v1 = (floor(mb/2) - 2*floor(mb/4))*$vds
let v2 = (floor(mb/4) - 2*floor(mb/8))*$vds
alter vp0 dc = $&v0
alter vp1 dc = $&v1
alter vp2 dc = $&v2
let pw = 0.5/f - 50e-12
let per = 1/f
alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
* release mid pq half period
let trel = 0.225e-9 + 5/f + $dps + 0.5/f
let trd = trel - 25e-12
alter @vrst[pulse] = [ $vds 0 $&trd 50e-12 50e-12 1 2 ]
set trels = $&trel
let nedg = 4
if $fm = 1100
  let nedg = 6
end
set nes = $&nedg
* 50 steps a ck period
let tstep = 1/f/50
let tstop = trel + (2*$mm*nedg + 6)/f
tran $&tstep $&tstop 0 $&tstep
let f = $fm*1e6
let trel = $trels
let nedg = $nes
let vd = v(vdd)[0]
let vh = 0.5*vd
let m = floor(v(p0)[0]/vd + 2*v(p1)[0]/vd + 4*v(p2)[0]/vd + 8.5)
* fdiv edges after the release
let tf = vector(nedg)
let k = 1
while k <= nedg
  let tx = -1
  meas tran tx when v(fdiv)=$&vh rise=$&k td=$&trel
  let tf[k-1] = tx
  let k = k + 1
end
* ratio from the 2nd period on
let rat = vector(nedg - 1)
let k = 0
while k < nedg - 1
  let rat[k] = (tf[k+1] - tf[k])*f
  let k = k + 1
end
let ratio_first = rat[0]
let ratio = 0
let ratio_min = rat[1]
let ratio_max = rat[1]
let k = 1
while k < nedg - 1
  let ratio = ratio + rat[k]/(nedg - 2)
  if rat[k] < ratio_min
    let ratio_min = rat[k]
  end
  if rat[k] > ratio_max
    let ratio_max = rat[k]
  end
  let k = k + 1
end
if tf[nedg - 1] < 0
  let ratio = -1
  let ratio_min = -1
  let ratio_max = -1
  let ratio_first = -1
end
* ck periods to the first fdiv edge
let rst_to_fdiv_ck = (tf[0] - trel)*f
if tf[0] < 0
  let rst_to_fdiv_ck = -1
end
* pq edges to the clocking one
let npq = 0
let tx = 0
while tx < tf[0]
  let tx = 1
  let kk = npq + 1
  meas tran tx when v(x1.pq)=$&vh rise=$&kk td=$&trel
  if tx < tf[0]
    let npq = npq + 1
  end
  if npq > 100
    break
  end
end
if tf[0] < 0
  let npq = -1
end
let pqr = -1
meas tran pqr find v(x1.pq) at=$&trel
let pq_high_at_rst = floor(pqr/vd + 0.5)
* pq edge clocking the first cell
let tpq = -1
let k = 1
let tx = 0
while tx < tf[1]
  let tpq = tx
  let tx = 1
  meas tran tx when v(x1.pq)=$&vh rise=$&k
  let k = k + 1
  if k > 400
    let tpq = -1
    break
  end
end
* ck edges (50%) at 0.225 ns + n/f
let tck = 0.225e-9 + floor((tpq - 0.225e-9)*f)/f
let delay_presc_ps = (tpq - tck)*1e12
let delay_fdiv_ps = (tf[1] - tck)*1e12
if tpq <= 0
  let delay_presc_ps = -1
  let delay_fdiv_ps = -1
end
if tf[1] < 0
  let delay_fdiv_ps = -1
end
if delay_presc_ps > 0
  let dpn = delay_presc_ps*1e-12
  set dps = $&dpn
end
* fdiv glitch while low
let tlo1 = -1
let tlo2 = -1
let fdiv_low_max = -1
meas tran tlo1 when v(fdiv)=$&vh fall=2 td=$&trel
let tlo1 = tlo1 + 0.2e-9
let tlo2 = tf[1] - 0.2e-9
meas tran fdiv_low_max max v(fdiv) from=$&tlo1 to=$&tlo2
if tf[1] < 0
  let fdiv_low_max = -1
end
if tlo1 < 0
  let fdiv_low_max = -1
end
* fcnt period in ck periods
let t1 = -1
let t2 = -1
meas tran t1 when v(fcnt)=$&vh rise=3
meas tran t2 when v(fcnt)=$&vh rise=7
let fcnt_ratio = (t2 - t1)*f/4
if t1 < 0
  let fcnt_ratio = -1
end
if t2 < 0
  let fcnt_ratio = -1
end
echo "m_set_f{$fm}_m{$mm} = $&m"
echo "ratio_f{$fm}_m{$mm} = $&ratio"
echo "ratio_min_f{$fm}_m{$mm} = $&ratio_min"
echo "ratio_max_f{$fm}_m{$mm} = $&ratio_max"
echo "ratio_first_f{$fm}_m{$mm} = $&ratio_first"
echo "rst_to_fdiv_ck_f{$fm}_m{$mm} = $&rst_to_fdiv_ck"
echo "rst_to_fdiv_pq_f{$fm}_m{$mm} = $&npq"
echo "pq_high_at_rst_f{$fm}_m{$mm} = $&pq_high_at_rst"
echo "delay_presc_ps_f{$fm}_m{$mm} = $&delay_presc_ps"
echo "delay_fdiv_ps_f{$fm}_m{$mm} = $&delay_fdiv_ps"
echo "fcnt_ratio_f{$fm}_m{$mm} = $&fcnt_ratio"
echo "fdiv_low_max_f{$fm}_m{$mm} = $&fdiv_low_max"
* hold at run 1's lowest clock
if $fm = 900
  if $mm = 11
    let vl = 0.1*vd
    let hi_min = vd
    let lo_max = 0
    let nfo = 0
    let k = 1
    let tx = 0
    while tx >= 0
      let tx = -1
      meas tran tx when v(x1.fo1)=$&vl rise=$&k td=$&trel
      if tx > 0
        let ts = tx - 20e-12
        let va = 0
        let vb = 0
        meas tran va find v(x1.xd2.a) at=$&ts
        meas tran vb find v(x1.xd2.bn) at=$&ts
        if va > vh
          if va < hi_min
            let hi_min = va
          end
        else
          if va > lo_max
            let lo_max = va
          end
        end
        if vb > vh
          if vb < hi_min
            let hi_min = vb
          end
        else
          if vb > lo_max
            let lo_max = vb
          end
        end
        let nfo = nfo + 1
      end
      let k = k + 1
      if k > 200
        break
      end
    end
    if nfo < 4
      let hi_min = -1
      let lo_max = -1
    end
    echo "hold_samples_f900_m11 = $&nfo"
    echo "hold_hi_min_f900_m11 = $&hi_min"
    echo "hold_lo_max_f900_m11 = $&lo_max"
  end
end
end
end
* run 1b: release one ck later
foreach mm 9 10 11
let f = 1.1e9
let mb = $mm - 8
let v0 = (mb - 2*floor(mb/2))*$vds
let v1 = (floor(mb/2) - 2*floor(mb/4))*$vds
let v2 = (floor(mb/4) - 2*floor(mb/8))*$vds
alter vp0 dc = $&v0
alter vp1 dc = $&v1
alter vp2 dc = $&v2
let pw = 0.5/f - 50e-12
let per = 1/f
alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
let trel = 0.225e-9 + 6/f + $dps + 0.5/f
let trd = trel - 25e-12
alter @vrst[pulse] = [ $vds 0 $&trd 50e-12 50e-12 1 2 ]
set trels = $&trel
let tstep = 1/f/50
let tstop = trel + (4*$mm + 6)/f
tran $&tstep $&tstop 0 $&tstep
let f = 1.1e9
let trel = $trels
let vd = v(vdd)[0]
let vh = 0.5*vd
let t1 = -1
let t2 = -1
meas tran t1 when v(fdiv)=$&vh rise=1 td=$&trel
meas tran t2 when v(fdiv)=$&vh rise=2 td=$&trel
let ratio_first = (t2 - t1)*f
let rst_to_fdiv_ck = (t1 - trel)*f
if t1 < 0
  let rst_to_fdiv_ck = -1
end
if t2 < 0
  let ratio_first = -1
end
let npq = 0
let tx = 0
while tx < t1
  let tx = 1
  let kk = npq + 1
  meas tran tx when v(x1.pq)=$&vh rise=$&kk td=$&trel
  if tx < t1
    let npq = npq + 1
  end
  if npq > 100
    break
  end
end
if t1 < 0
  let npq = -1
end
let pqr = -1
meas tran pqr find v(x1.pq) at=$&trel
let pq_high_at_rst = floor(pqr/vd + 0.5)
let tpq1 = -1
meas tran tpq1 when v(x1.pq)=$&vh rise=1 td=$&trel
let tpq1 = tpq1 + 10/f
set tpqs = $&tpq1
echo "ratio_first_late_rst_m{$mm} = $&ratio_first"
echo "rst_to_fdiv_ck_late_rst_m{$mm} = $&rst_to_fdiv_ck"
echo "rst_to_fdiv_pq_late_rst_m{$mm} = $&npq"
echo "pq_high_at_late_rst_m{$mm} = $&pq_high_at_rst"
end
* run 2: power at 1.0 GHz, M = 10
let v1 = $vds
alter vp0 dc = 0
alter vp1 dc = $&v1
alter vp2 dc = 0
let f = 1.0e9
let pw = 0.5/f - 50e-12
let per = 1/f
alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
let trel = 0.225e-9 + 5/f + $dps + 0.5/f
let trd = trel - 25e-12
alter @vrst[pulse] = [ $vds 0 $&trd 50e-12 50e-12 1 2 ]
let tstep = 1/f/50
let tstop = trel + 140/f
tran $&tstep $&tstop 0 $&tstep
let f = 1.0e9
let vd = v(vdd)[0]
let vh = 0.5*vd
let t1 = -1
let t2 = -1
meas tran t1 when v(fdiv)=$&vh rise=2
meas tran t2 when v(fdiv)=$&vh rise=5
let idd = 0
let qck = 0
meas tran idd avg i(Vdd) from=$&t1 to=$&t2
let ick = abs(i(Vck))
meas tran qck integ ick from=$&t1 to=$&t2
let ncyc = floor((t2 - t1)*f + 0.5)
let power_uw = -idd*vd*1e6
let ck_cin_ff = qck/(2*vd*ncyc)*1e15
let ck_drive_uw = ck_cin_ff*1e-15*vd*vd*f*1e6
if t1 < 0
  let power_uw = -1
  let ck_cin_ff = -1
  let ck_drive_uw = -1
end
if t2 < 0
  let power_uw = -1
  let ck_cin_ff = -1
  let ck_drive_uw = -1
end
echo "power_uw = $&power_uw"
echo "ck_cin_ff = $&ck_cin_ff"
echo "ck_drive_uw = $&ck_drive_uw"
* run 3: prescaler fmax
set fpass = -1
set fnow = 1.1e9
set fstep = 0.4e9
let f = 1.1e9
while f < 8.05e9
  let pw = 0.5/f - 50e-12
  let per = 1/f
  alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
  let tstep = 1/f/50
  let tstop = 1e-9 + 40/f
  tran $&tstep $&tstop 0 $&tstep
  let f = $fnow
  let vd = v(vdd)[0]
  let vh = 0.5*vd
  let ta = 1e-9 + 16/f
  let tb = 1e-9 + 36/f
  let t1 = -1
  let t2 = -1
  let vmx = 0
  let vmn = vd
  meas tran t1 when v(x1.pq)=$&vh rise=1 td=$&ta
  meas tran t2 when v(x1.pq)=$&vh rise=11 td=$&ta
  meas tran vmx max v(x1.pq) from=$&ta to=$&tb
  meas tran vmn min v(x1.pq) from=$&ta to=$&tb
  let r = (t2 - t1)*f/10
  let ok = 1
  if t1 < 0
    let ok = 0
  end
  if t2 < 0
    let ok = 0
  end
  if abs(r - 2) > 0.01
    let ok = 0
  end
  if vmx < 0.9*vd
    let ok = 0
  end
  if vmn > 0.1*vd
    let ok = 0
  end
  echo "presc_step f_ghz=$&f ok=$&ok ratio=$&r max=$&vmx min=$&vmn"
  if ok = 1
    set fpass = $fnow
    let f = f + $fstep
  else
    if $fpass < 0
      break
    end
    if $fstep < 0.2e9
      break
    end
    set fstep = 0.1e9
    let f = $fpass + 0.1e9
  end
  set fnow = $&f
end
let fmax_presc_ghz = $fpass/1e9
echo "fmax_presc_ghz = $&fmax_presc_ghz"
* run 4: divider fmax, M = 9, 10, 11
foreach mm 9 10 11
let mb = $mm - 8
let v0 = (mb - 2*floor(mb/2))*$vds
let v1 = (floor(mb/2) - 2*floor(mb/4))*$vds
let v2 = (floor(mb/4) - 2*floor(mb/8))*$vds
alter vp0 dc = $&v0
alter vp1 dc = $&v1
alter vp2 dc = $&v2
set fpass = -1
set fnow = 1.4e9
set fstep = 0.4e9
let f = 1.4e9
while f < 8.05e9
  let pw = 0.5/f - 50e-12
  let per = 1/f
  alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
  let trel = 0.225e-9 + 5/f + $dps + 0.5/f
  let trd = trel - 25e-12
  alter @vrst[pulse] = [ $vds 0 $&trd 50e-12 50e-12 1 2 ]
  set trels = $&trel
  let tstep = 1/f/50
  let tstop = trel + (8*$mm + 6)/f
  tran $&tstep $&tstop 0 $&tstep
  let f = $fnow
  let trel = $trels
  let vd = v(vdd)[0]
  let vh = 0.5*vd
  let tf = vector(4)
  let k = 1
  while k <= 4
    let tx = -1
    meas tran tx when v(fdiv)=$&vh rise=$&k td=$&trel
    let tf[k-1] = tx
    let k = k + 1
  end
  let ok = 1
  let k = 0
  while k < 4
    if tf[k] < 0
      let ok = 0
    end
    let k = k + 1
  end
  let k = 0
  while k < 3
    if abs((tf[k+1] - tf[k])*f - 2*$mm) > 0.02
      let ok = 0
    end
    let k = k + 1
  end
  let npq = 0
  let tx = 0
  while tx < tf[0]
    let tx = 1
    let kk = npq + 1
    meas tran tx when v(x1.pq)=$&vh rise=$&kk td=$&trel
    if tx < tf[0]
      let npq = npq + 1
    end
    if npq > 100
      break
    end
  end
  let r1 = (tf[1] - tf[0])*f
  echo "div_step m=$mm f_ghz=$&f ok=$&ok npq=$&npq ratio1=$&r1"
  if ok = 1
    set fpass = $fnow
    let f = f + $fstep
  else
    if $fpass < 0
      break
    end
    if $fstep < 0.2e9
      break
    end
    set fstep = 0.1e9
    let f = $fpass + 0.1e9
  end
  set fnow = $&f
end
let fmax_div = $fpass/1e9
echo "fmax_div_m{$mm}_ghz = $&fmax_div"
end
* run 5: hold at 0.1 GHz, M = 11
let v1 = $vds
alter vp0 dc = $&v1
alter vp1 dc = $&v1
alter vp2 dc = 0
let f = 0.1e9
let pw = 0.5/f - 50e-12
let per = 1/f
alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
let trel = 0.225e-9 + 5/f + $dps + 0.5/f
let trd = trel - 25e-12
alter @vrst[pulse] = [ $vds 0 $&trd 50e-12 50e-12 1 2 ]
set trels = $&trel
let tstep = 1/f/50
let tstop = trel + 72/f
tran $&tstep $&tstop 0 $&tstep
let f = 0.1e9
let trel = $trels
let vd = v(vdd)[0]
let vh = 0.5*vd
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(fdiv)=$&vh rise=1 td=$&trel
meas tran t2 when v(fdiv)=$&vh rise=2 td=$&trel
meas tran t3 when v(fdiv)=$&vh rise=3 td=$&trel
let ratio_slow = (t3 - t2)*f
if t3 < 0
  let ratio_slow = -1
end
let vl = 0.1*vd
let hi_min = vd
let lo_max = 0
let nfo = 0
let k = 1
let tx = 0
while tx >= 0
  let tx = -1
  meas tran tx when v(x1.fo1)=$&vl rise=$&k td=$&trel
  if tx > 0
    let ts = tx - 20e-12
    let va = 0
    let vb = 0
    meas tran va find v(x1.xd2.a) at=$&ts
    meas tran vb find v(x1.xd2.bn) at=$&ts
    if va > vh
      if va < hi_min
        let hi_min = va
      end
    else
      if va > lo_max
        let lo_max = va
      end
    end
    if vb > vh
      if vb < hi_min
        let hi_min = vb
      end
    else
      if vb > lo_max
        let lo_max = vb
      end
    end
    let nfo = nfo + 1
  end
  let k = k + 1
  if k > 200
    break
  end
end
if nfo < 4
  let hi_min = -1
  let lo_max = -1
end
echo "ratio_f100_m11 = $&ratio_slow"
echo "hold_samples_f100_m11 = $&nfo"
echo "hold_hi_min_f100_m11 = $&hi_min"
echo "hold_lo_max_f100_m11 = $&lo_max"
* run 6: release setup time
let v1 = $vds
alter vp0 dc = 0
alter vp1 dc = $&v1
alter vp2 dc = 0
let f = 1.1e9
let pw = 0.5/f - 50e-12
let per = 1/f
alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
foreach dl 500 400 300 250 200 150 100 50 0
let f = 1.1e9
let trel = $tpqs - $dl*1e-12
let trd = trel - 25e-12
alter @vrst[pulse] = [ $vds 0 $&trd 50e-12 50e-12 1 2 ]
set trels = $&trel
let tstep = 1/f/50
let tstop = $tpqs + 26/f
tran $&tstep $&tstop 0 $&tstep
let f = 1.1e9
let trel = $trels
let vd = v(vdd)[0]
let vh = 0.5*vd
let t1 = -1
meas tran t1 when v(fdiv)=$&vh rise=1 td=$&trel
let tpq = $tpqs
let first_ck = (t1 - tpq)*f
if t1 < 0
  let first_ck = -1
end
echo "rst_setup_{$dl}ps_first_ck = $&first_ck"
end
.endc
.end
