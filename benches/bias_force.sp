bias_force: bias + lpf + cp + vtoi as in the pll: vforce with force low (kicked) and forcing from the off state at every tap
* cells: bias cp lpf vtoi
* Design review, G1 and K1. Force steps both ways with the real filter and its force switches. Three forcing
* events, each from the far end of the previous level and taking its tap as force rises: vlo from
* VDD - 0.5 V (the filter's .ic), vhi from vlo, vmid from vhi. Before each and after the last, force is low
* and vforce is kicked with 10 fC once the park has settled (1.2 us low); each forcing is kicked too.
Vd VDD 0 {vdd}
* the bias cell's own supply: its power with force high and low
Vdb VDDB 0 {vdd}
Ven en 0 {vdd}
* force high 0.6-1.4, 2.6-3.4, 4.6-5.4 us (1 ns edges, as the logic's pins)
Vfo force 0 dc 0 PWL(0 0 0.6u 0 0.601u {vdd} 1.4u {vdd} 1.401u 0 2.6u 0 2.601u {vdd} 3.4u {vdd} 3.401u 0
+ 4.6u 0 4.601u {vdd} 5.4u {vdd} 5.401u 0)
Vfb forceb 0 dc {vdd} PWL(0 {vdd} 0.6u {vdd} 0.601u 0 1.4u 0 1.401u {vdd} 2.6u {vdd} 2.601u 0 3.4u 0
+ 3.401u {vdd} 4.6u {vdd} 4.601u 0 5.4u 0 5.401u {vdd})
* sel with the logic's own codes (the pin table's: 00 vlo, 01 vmid, 10 vhi): 01 (vmid, as the logic leaves it
* idle and in lock) to 0.6 us, then each tap from the force rise that takes it: 00 (vlo) 0.6-1.4, 10 (vhi)
* 2.6-3.4, 01 (vmid) 4.6-5.4. At every fall of force sel reads 01 from the same edge, as the logic drives
* them: the close falls on vmid (5.4 us), and an abort (standby or a reference loss) in a trim window sets
* sel back to vmid on the edge that drops force (1.4 us from vlo, 3.4 us from vhi). So vforce parks on t5
* every time, and the V to I reads its own divider, not the ladder (Design review, K1).
Vs1 sel1 0 dc 0 PWL(0 0 2.6u 0 2.601u {vdd} 3.4u {vdd} 3.401u 0)
Vs0 sel0 0 dc {vdd} PWL(0 {vdd} 0.6u {vdd} 0.601u 0 1.4u 0 1.401u {vdd} 2.6u {vdd} 2.601u 0 3.4u 0 3.401u {vdd})
* 10 fC kicks into vforce (20 uA for 0.5 ns): force low at 0.3, 2.2, 4.2 and 5.7 us; while forcing, 0.65 us
* after force rises (1.25, 3.25 and 5.25 us), for the ring through the filter's switches
Ik 0 vforce PWL(0 0 0.3u 0 0.3001u 20u 0.3005u 20u 0.3006u 0 1.25u 0 1.2501u 20u 1.2505u 20u 1.2506u 0
+ 2.2u 0 2.2001u 20u 2.2005u 20u 2.2006u 0 3.25u 0 3.2501u 20u 3.2505u 20u 3.2506u 0
+ 4.2u 0 4.2001u 20u 4.2005u 20u 4.2006u 0 5.25u 0 5.2501u 20u 5.2505u 20u 5.2506u 0
+ 5.7u 0 5.7001u 20u 5.7005u 20u 5.7006u 0)
* the pll's blocks around vforce (top level, as the pll)
Xbias en force sel1 sel0 irefb vforce VDDB 0 bias
* iref read on its way to the pump
Vir irefb iref 0
Xcp 0 hi 0 hi 0 0 0 hi hi 0 0 hi iref cpo VDD 0 cp
Vhi hi 0 {vdd}
Xlpf cpo vctrl vforce force forceb VDD 0 lpf
Xvtoi vctrl en nbias pbias VDD 0 vtoi
* wire loads, 10 fF a route (as the pll)
Cw_iref iref 0 10f
Cw_cpo cpo 0 10f
Cw_vctrl vctrl 0 10f
Cw_vforce vforce 0 10f
Cw_nbias nbias 0 10f
Cw_pbias pbias 0 10f
* filter at the window's top when the run starts
.ic v(cpo)={vdd-0.5} v(vctrl)={vdd-0.5} v(xlpf.nz)={vdd-0.5}
* force-switch leakage: a held copy of the filter (its force low), vforce at the parked level
Xlk hc1 hc3 hvf 0 VDD VDD 0 lpf
Vh1 hc1 0 dc 0.5 ac 1
Vh3 hc3 0 0.5
Vhf hvf 0 {vdd/2}
.options method=trap klu
.control
tran 0.1n 6.0u 0 1n
meas tran vdd_v find v(vdd) at=0.2u
* settling: vforce and vctrl 0.4 us after force rises, against the static forced level (op below)
meas tran lo_04 find v(vforce) at=1.001u
meas tran hi_04 find v(vforce) at=3.001u
meas tran mid_04 find v(vforce) at=5.001u
meas tran clo_04 find v(vctrl) at=1.001u
meas tran chi_04 find v(vctrl) at=3.001u
meas tran cmid_04 find v(vctrl) at=5.001u
* force low: peak-to-peak 150 to 250 ns after each kick, and the parked level
meas tran pa_max max v(vforce) from=0.45u to=0.55u
meas tran pa_min min v(vforce) from=0.45u to=0.55u
meas tran pb_max max v(vforce) from=2.35u to=2.45u
meas tran pb_min min v(vforce) from=2.35u to=2.45u
meas tran pc_max max v(vforce) from=4.35u to=4.45u
meas tran pc_min min v(vforce) from=4.35u to=4.45u
meas tran pd_max max v(vforce) from=5.85u to=5.95u
meas tran pd_min min v(vforce) from=5.85u to=5.95u
meas tran park avg v(vforce) from=5.85u to=5.95u
* the bias cell's supply: forcing (vmid, before its kick) and force low
meas tran ion avg i(vdb) from=5.1u to=5.24u
meas tran ipark avg i(vdb) from=5.85u to=5.95u
* forcing: peak-to-peak 20 to 30 ns after each kick (the ring through the switches)
meas tran ra_max max v(vforce) from=1.27u to=1.28u
meas tran ra_min min v(vforce) from=1.27u to=1.28u
meas tran rb_max max v(vforce) from=3.27u to=3.28u
meas tran rb_min min v(vforce) from=3.27u to=3.28u
meas tran rc_max max v(vforce) from=5.27u to=5.28u
meas tran rc_min min v(vforce) from=5.27u to=5.28u
* iref: forcing and parked at vmid (the pump's current in calibration and in lock), and its excursion in
* the 200 ns after each fall of force with the logic's codes: from vlo and from vhi (aborts, sel back to vmid
* on the same edge) and from vmid (the close: the loop closes on it); iref_force_fall_pct is the largest
meas tran ir_on avg i(vir) from=5.1u to=5.24u
meas tran ir_off avg i(vir) from=5.85u to=5.95u
meas tran ira_max max i(vir) from=1.401u to=1.601u
meas tran ira_min min i(vir) from=1.401u to=1.601u
meas tran ira_ref avg i(vir) from=2.35u to=2.45u
meas tran irb_max max i(vir) from=3.401u to=3.601u
meas tran irb_min min i(vir) from=3.401u to=3.601u
meas tran irb_ref avg i(vir) from=4.35u to=4.45u
meas tran irc_max max i(vir) from=5.401u to=5.601u
meas tran irc_min min i(vir) from=5.401u to=5.601u
let ppa = (pa_max - pa_min)*1e3
let ppb = (pb_max - pb_min)*1e3
let ppc = (pc_max - pc_min)*1e3
let ppd = (pd_max - pd_min)*1e3
let ppmax = max(max(ppa, ppb), max(ppc, ppd))
let ring = max(max(ra_max - ra_min, rb_max - rb_min), rc_max - rc_min)*1e3
let irefua = ir_off*1e6
let irshift = (ir_off - ir_on)/ir_on*100
let gla = max(ira_max - ira_ref, ira_ref - ira_min)/ira_ref
let glb = max(irb_max - irb_ref, irb_ref - irb_min)/irb_ref
let glc = max(irc_max - ir_off, ir_off - irc_min)/ir_off
let irglitch = max(max(gla, glb), glc)*100
let vpark = park
let parkerr = (park - 0.5*vdd_v)*1e3
let poff = -ipark*vdd_v*1e3
let pon = -ion*vdd_v*1e3
let vtop = vdd_v - 0.5
set vp = "$&vpark"
set vt = "$&vtop"
set vdl = "$&vdd_v"
set vlo4 = "$&lo_04"
set vhi4 = "$&hi_04"
set vmid4 = "$&mid_04"
set clo4 = "$&clo_04"
set chi4 = "$&chi_04"
set cmid4 = "$&cmid_04"
echo "vforce_pp_start_mv = $&ppa"
echo "vforce_pp_after_lo_mv = $&ppb"
echo "vforce_pp_after_hi_mv = $&ppc"
echo "vforce_pp_after_mid_mv = $&ppd"
echo "vforce_pp_mv = $&ppmax"
echo "vforce_park_err_mv = $&parkerr"
echo "vforce_ring_forcing_mv = $&ring"
echo "iref_ua = $&irefua"
echo "iref_force_low_shift_pct = $&irshift"
let gla = gla*100
let glb = glb*100
let glc = glc*100
echo "iref_force_fall_lo_pct = $&gla"
echo "iref_force_fall_hi_pct = $&glb"
echo "iref_force_fall_mid_pct = $&glc"
echo "iref_force_fall_pct = $&irglitch"
echo "bias_power_forcing_mw = $&pon"
echo "bias_power_force_low_mw = $&poff"
* static forced level at each tap: force high, the filter on vforce
alter vfo dc = $vdl
alter vfb dc = 0
alter vs1 dc = 0
alter vs0 dc = 0
op
let rlo = abs($vlo4 - v(vforce))*1e3
let clo = abs($clo4 - v(vforce))*1e3
set rlo = "$&rlo"
set clo = "$&clo"
alter vs1 dc = $vdl
alter vs0 dc = 0
op
let rhi = abs($vhi4 - v(vforce))*1e3
let chi = abs($chi4 - v(vforce))*1e3
set rhi = "$&rhi"
set chi = "$&chi"
alter vs1 dc = 0
alter vs0 dc = $vdl
op
let rmid = abs($vmid4 - v(vforce))*1e3
let cmid = abs($cmid4 - v(vforce))*1e3
let rmax = max(max($rlo, $rhi), rmid)
let cmax = max(max($clo, $chi), cmid)
echo "force_settle_lo_mv = $rlo"
echo "force_settle_hi_mv = $rhi"
echo "force_settle_mid_mv = $&rmid"
echo "force_settle_mv = $&rmax"
echo "vctrl_settle_mv = $&cmax"
alter vfo dc = 0
alter vfb dc = $vdl
* switch leakage with vforce parked, the filter held at the window's ends; droop over 20 us on C1 + C2
alter vhf dc = $vp
alter vh1 dc = 0.5
alter vh3 dc = 0.5
op
let ilo = abs(i(vh1) + i(vh3))
set ilo = "$&ilo"
alter vh1 dc = $vt
alter vh3 dc = $vt
op
let ihi = abs(i(vh1) + i(vh3))
set ihi = "$&ihi"
ac lin 1 1k 1k
let cf = abs(imag(i(vh1))) / (2*pi*1e3)
let ilk = max($ilo, $ihi)
let ilkna = ilk*1e9
let droop = ilk*20e-6/cf*1e3
let cfpf = cf*1e12
echo "switch_leak_na = $&ilkna"
echo "filter_c_pf = $&cfpf"
echo "hold_droop_switch_mv = $&droop"
.endc
.end
