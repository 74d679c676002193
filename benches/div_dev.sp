misty-lock divider development bench: division ratio, ck-to-fdiv delay, power, prescaler fmax
* cells: div2 div23
* top: divider
* The divider (top/divider.spice) driven by an ideal clock with 50 ps edges. M = 8 + 4 p2 + 2 p1 + p0 is
* set by the parameter mdev (the netlist's start value) and, in the control block, by altering the p
* sources for M = 9, 10, 11 in turn. rst is high until 5.316 ns (50%), 0.6 of a period after a ck rising
* edge at 1.1 GHz: away from the pq edges (ck rise + 0.1 to 0.2 ns) and the 2/3 cells' internal clock,
* where a release would make the count depend on that edge.
* Run 1, for each M, ck at 1.1 GHz: fdiv rising edges 1 to 6; ck periods between successive ones
* (ratio_mM: mean of the 2nd to 5th, expected 2M; ratio_min_mM, ratio_max_mM over those four;
* ratio_first_mM the first, which starts from the reset state), ck periods from rst falling to the
* first fdiv rising edge and the pq rising edges up to the one that clocks it (rst_to_fdiv_pq_mM,
* expected M: the reset state is the state just after an fdiv edge), and the delay from the ck rising
* edge that starts it to fdiv's rising edge (through the prescaler's pq edge that clocks the first cell).
* Run 2, M = 10, ck at 1.0 GHz: supply power of the whole divider with fcnt over three fdiv periods, and
* the ck input's switched capacitance (charge the ideal ck source moves, both edges, over 2 VDD a
* cycle), whose C VDD^2 f the ring's buffer pays in the loop (ck_drive_uw).
* Run 3: ck stepped up from 1.1 GHz by 0.4 GHz to the first failure, then by 0.1 GHz from the last
* pass; the prescaler "divides" while its output pq has exactly one rising edge per two ck periods over
* 20 ck periods and swings past 10% and 90% of VDD; fmax_presc_ghz is the last pass.
* A failed measure prints -1 (the figure is then a failure, never a pass).
.param fck = 1.1e9
.param mdev = 10
.param mb = {mdev - 8}
.param p0v = {mb - 2*floor(mb/2)}
.param p1v = {floor(mb/2) - 2*floor(mb/4)}
.param p2v = {floor(mb/4) - 2*floor(mb/8)}
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck - 50p} {1/fck})
Vrst rst 0 pwl(0 {vdd} 5.291n {vdd} 5.341n 0)
Vp0 p0 0 {p0v*vdd}
Vp1 p1 0 {p1v*vdd}
Vp2 p2 0 {p2v*vdd}
X1 ck p2 p1 p0 rst fdiv fcnt vdd 0 divider
* between-block loads of the divider's outputs (the PFD's and the logic's side)
Cl_fdiv fdiv 0 10f
Cl_fcnt fcnt 0 10f
.option method=trap
.control
set noaskquit
* Vectors belong to the plot of the analysis that made them: what a later run needs is recomputed
* after it (vd, vh, f) or kept in a shell variable (fpass, fnow). The clock is changed with alter.
* ---------------- run 1: ratio and delay at 1.1 GHz, M = 9, 10, 11
op
let vd = v(vdd)
set vds = $&vd
foreach mm 9 10 11
let mb = $mm - 8
let b0 = mb - 2*floor(mb/2)
let b1 = floor(mb/2) - 2*floor(mb/4)
let b2 = floor(mb/4) - 2*floor(mb/8)
let v0 = b0*$vds
let v1 = b1*$vds
let v2 = b2*$vds
alter vp0 dc = $&v0
alter vp1 dc = $&v1
alter vp2 dc = $&v2
let f = 1.1e9
let tstep = 1/f/50
let tstop = 5e-9 + 180/f
tran $&tstep $&tstop 0 $&tstep
let f = 1.1e9
let vd = v(vdd)[0]
let vh = 0.5*vd
let m = floor(v(p0)[0]/vd + 2*v(p1)[0]/vd + 4*v(p2)[0]/vd + 8.5)
let tf = vector(6)
let k = 1
while k <= 6
  let tx = -1
  meas tran tx when v(fdiv)=$&vh rise=$&k td=5.316e-9
  let tf[k-1] = tx
  let k = k + 1
end
let rat = vector(5)
let k = 0
while k < 5
  let rat[k] = (tf[k+1] - tf[k])*f
  let k = k + 1
end
let ratio = mean(rat[1,4])
let ratio_first = rat[0]
let ratio_min = rat[1]
let ratio_max = rat[1]
let k = 2
while k < 5
  if rat[k] < ratio_min
    let ratio_min = rat[k]
  end
  if rat[k] > ratio_max
    let ratio_max = rat[k]
  end
  let k = k + 1
end
if tf[5] < 0
  let ratio = -1
  let ratio_min = -1
  let ratio_max = -1
  let ratio_first = -1
end
* ck periods from rst falling (50% at 5.316 ns) to the first fdiv rising edge
let rst_to_fdiv_ck = (tf[0] - 5.316e-9)*f
if tf[0] < 0
  let rst_to_fdiv_ck = -1
end
* pq rising edges from rst falling up to the one that clocks the first fdiv rising edge
let npq = 0
let tx = 0
while tx < tf[0]
  let tx = 1
  let kk = npq + 1
  meas tran tx when v(x1.pq)=$&vh rise=$&kk td=5.316e-9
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
* the pq rising edge that clocks the first cell: the last one before fdiv's second rising edge
let tpq = -1
let k = 1
let tx = 0
while tx < tf[1]
  let tpq = tx
  let tx = 1
  meas tran tx when v(x1.pq)=$&vh rise=$&k
  let k = k + 1
  if k > 200
    let tpq = -1
    break
  end
end
* ck rising edges (50%) are at 0.225 ns + n/f; the last one before that pq edge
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
* fcnt: ck periods per fcnt period, over 4 fcnt periods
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
echo "m_set_m$mm = $&m"
echo "ratio_m$mm = $&ratio"
echo "ratio_min_m$mm = $&ratio_min"
echo "ratio_max_m$mm = $&ratio_max"
echo "ratio_first_m$mm = $&ratio_first"
echo "rst_to_fdiv_ck_m$mm = $&rst_to_fdiv_ck"
echo "rst_to_fdiv_pq_m$mm = $&npq"
echo "delay_presc_ps_m$mm = $&delay_presc_ps"
echo "delay_fdiv_ps_m$mm = $&delay_fdiv_ps"
echo "fcnt_ratio_m$mm = $&fcnt_ratio"
end
* ---------------- run 2: power at 1.0 GHz, M = 10, over three fdiv periods
let v1 = $vds
alter vp0 dc = 0
alter vp1 dc = $&v1
alter vp2 dc = 0
let f = 1.0e9
let pw = 0.5/f - 50e-12
let per = 1/f
alter @vck[pulse] = [ 0 $vds 0.2e-9 50e-12 50e-12 $&pw $&per ]
let tstep = 1/f/50
let tstop = 5e-9 + 140/f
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
* ---------------- run 3: prescaler fmax: 0.4 GHz steps from 1.1 GHz to the first failure, then 0.1 GHz
* steps from the last pass; fmax_presc_ghz is the last pass (the divider is taken to fail above it)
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
.endc
.end
