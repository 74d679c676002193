div_release: divider: the first divided edge after div_rst falls, over the prescaler's phase
* cells: div2 div23
* top: divider
.param fck = 1.0e9
.param npt = 16
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck - 50p} {1/fck})
Vrst rst 0 pulse(0 {vdd} 13p 50p 50p {4/fck} {26/fck} 1)
Vp0 p0 0 0
Vp1 p1 0 {vdd}
Vp2 p2 0 0
* en high, as in the loop
X1 ck p2 p1 p0 rst vdd fdiv fcnt vdd 0 divider
* loads: the PFD and the logic
Cl_fdiv fdiv 0 10f
Cl_fcnt fcnt 0 10f
.option method=trap klu
.control
set noaskquit
op
let vd = v(vdd)
set vds = $&vd
* one transient per M
foreach mm 9 10 11
let npt = 16
let f = $mm*1e8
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
* rst: npt + 1 releases, 2/npt ck apart in phase
let rpw = 4/f
let rper = (2*$mm + 6 + 2/npt)/f
let np = npt + 1
alter @vrst[pulse] = [ 0 $vds 13e-12 50e-12 50e-12 $&rpw $&rper $&np ]
set fs = $&f
* 51 steps a ck period: 50 stalls
let tstep = 1/f/51
let tstop = np*rper + (4*$mm + 4)/f
tran $&tstep $&tstop 0 $&tstep
let f = $fs
let npt = 16
let vd = v(vdd)[0]
let vh = 0.5*vd
* first edge after each release
let fc = vector(npt + 1)
let k = 1
while k <= npt + 1
  let tr = -1
  let t1 = -1
  meas tran tr when v(rst)=$&vh fall=$&k
  meas tran t1 when v(fdiv)=$&vh rise=1 td=$&tr
  let fc[k-1] = (t1 - tr)*f
  if t1 < 0
    let fc[k-1] = -1
  end
  if tr < 0
    let fc[k-1] = -1
  end
  let kk = k - 1
  let fk = fc[kk]
  if k <= npt
    echo "first_ck_m{$mm}_k$&kk = $&fk"
  end
  let k = k + 1
end
* min and max over the points
let fmin = fc[0]
let fmax = fc[0]
let k = 0
while k < npt
  if fc[k] < fmin
    let fmin = fc[k]
  end
  if fc[k] > fmax
    let fmax = fc[k]
  end
  let k = k + 1
end
if fmin < 0
  let fmax = -1
end
let frep = fc[npt]
* ratio and delay after the last release
let tr = -1
let t2 = -1
let t3 = -1
let kl = npt + 1
meas tran tr when v(rst)=$&vh fall=$&kl
meas tran t2 when v(fdiv)=$&vh rise=2 td=$&tr
meas tran t3 when v(fdiv)=$&vh rise=3 td=$&tr
let ratio = (t3 - t2)*f
* ck edges (50%) at 0.225 ns + n/f
let tck = 0.225e-9 + floor((t3 - 0.225e-9)*f)/f
let delay_ps = (t3 - tck)*1e12
if t3 < 0
  let ratio = -1
  let delay_ps = -1
end
if t2 < 0
  let ratio = -1
end
echo "first_ck_min_m{$mm} = $&fmin"
echo "first_ck_max_m{$mm} = $&fmax"
echo "first_ck_repeat_m{$mm} = $&frep"
echo "ratio_m{$mm} = $&ratio"
echo "delay_ps_m{$mm} = $&delay_ps"
destroy all
end
.endc
.end
