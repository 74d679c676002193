misty-lock divider release bench: the first divided edge after div_rst falls, over the prescaler's phase
* cells: div2 div23
* top: divider
* The divider (top/divider.spice) clocked by an ideal ck (50 ps edges) at each M's target, 0.9, 1.0 and
* 1.1 GHz for M = 9, 10, 11 (M set by altering the p sources). rst (div_rst) resets only the three 2/3
* cells; the prescaler (div2 on ck) runs on, so where the release falls against its output pq sets the
* first divided edge. One transient per M: rst pulses high for 4 ck periods (two pq periods, the reset is
* direct) from 13 ps and falls NPT + 1 times, the first 4 ck periods + 88 ps after 0; the releases are
* (2M + 6 + 2 / NPT) ck periods apart, so each falls 2 / NPT ck periods later in the pq period (two ck
* periods) than the one before: NPT points spread over one prescaler period, and a last release at the
* first one's phase (repeat: the same first edge) after which rst stays low. rst is low for 2M + 2 ck
* periods after each release: one fdiv edge.
* Printed for each M: first_ck_mM_kK, ck periods from the release (rst at 50%) to the first fdiv rising
* edge (50%), for each point K; their min and max; first_ck_repeat_mM (the last release, at point 0's
* phase); ratio_mM, ck periods between the 2nd and 3rd fdiv rising edges after the last release
* (expected 2M); delay_ps_mM, the steady delay from a ck rising edge (50%) to fdiv's rising edge (50%),
* on the 3rd edge after the last release. A failed measure prints -1.
* The same release schedule as benches/blocks.py, divider_release, whose releases are 8 + 2 / NPT ck
* periods apart (the pq phase at each point is the same): there the first edge is taken from fdiv's fall,
* here it is measured directly at every point.
* Run: tools/dev-sim CORNER benches/div_release.sp (one transient of about 420 to 490 ck periods per M,
* trap, KLU, 51 steps a ck period).
.param fck = 1.0e9
.param npt = 16
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck - 50p} {1/fck})
Vrst rst 0 pulse(0 {vdd} 13p 50p 50p {4/fck} {26/fck} 1)
Vp0 p0 0 0
Vp1 p1 0 {vdd}
Vp2 p2 0 0
* en tied high (running), as in the loop while div_rst is high
X1 ck p2 p1 p0 rst vdd fdiv fcnt vdd 0 divider
* between-block loads of the divider's outputs (the PFD's and the logic's side)
Cl_fdiv fdiv 0 10f
Cl_fcnt fcnt 0 10f
.option method=trap klu
.control
set noaskquit
op
let vd = v(vdd)
set vds = $&vd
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
* rst: high from 0 for 4 ck periods, then every (2M + 6 + 2 / npt) ck periods; npt + 1 releases
let rpw = 4/f
let rper = (2*$mm + 6 + 2/npt)/f
let np = npt + 1
alter @vrst[pulse] = [ 0 $vds 13e-12 50e-12 50e-12 $&rpw $&rper $&np ]
set fs = $&f
* 51 steps a ck period (at least 50; with exactly 50 a 1 GHz run stopped on a too small time step)
let tstep = 1/f/51
let tstop = np*rper + (4*$mm + 4)/f
tran $&tstep $&tstop 0 $&tstep
let f = $fs
let npt = 16
let vd = v(vdd)[0]
let vh = 0.5*vd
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
* after the last release: ratio and the steady ck-to-fdiv delay on the 3rd edge
let tr = -1
let t2 = -1
let t3 = -1
let kl = npt + 1
meas tran tr when v(rst)=$&vh fall=$&kl
meas tran t2 when v(fdiv)=$&vh rise=2 td=$&tr
meas tran t3 when v(fdiv)=$&vh rise=3 td=$&tr
let ratio = (t3 - t2)*f
* ck rising edges (50%) are at 0.225 ns + n/f: the last one before fdiv's edge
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
