pfd_dev: pfd and refbuf
* cells: pfd refbuf

* loads: pump gates and route
.subckt ld up upb dn dnb win late
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
Cwin win 0 10f
Clate late 0 10f
.ends ld

Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddr vddr 0 {vdd}
* ref stops after 625 ns
Vg gate 0 PWL(0 1 639.9n 1 640n 0)
Vrefi refi 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Bref ref 0 V = v(refi)*v(gate)
* reset to 30 ns; clr 670 to 690 ns
Vrst rst 0 PWL(0 {vdd} 30n {vdd} 30.05n 0)
Vclr clr 0 PWL(0 {vdd} 30n {vdd} 30.05n 0 670n 0 670.05n {vdd} 690n {vdd} 690.05n 0)
* fdiv offsets, two cycles each
Vfd fdv 0 PWL(0 0
+ 5.000n 0 5.050n {vdd} 14.950n {vdd} 15.000n 0
+ 25.000n 0 25.050n {vdd} 34.950n {vdd} 35.000n 0
+ 45.000n 0 45.050n {vdd} 54.950n {vdd} 55.000n 0
+ 65.000n 0 65.050n {vdd} 74.950n {vdd} 75.000n 0
+ 85.000n 0 85.050n {vdd} 94.950n {vdd} 95.000n 0
+ 105.100n 0 105.150n {vdd} 115.050n {vdd} 115.100n 0
+ 125.100n 0 125.150n {vdd} 135.050n {vdd} 135.100n 0
+ 144.900n 0 144.950n {vdd} 154.850n {vdd} 154.900n 0
+ 164.900n 0 164.950n {vdd} 174.850n {vdd} 174.900n 0
+ 185.250n 0 185.300n {vdd} 195.200n {vdd} 195.250n 0
+ 205.250n 0 205.300n {vdd} 215.200n {vdd} 215.250n 0
+ 224.750n 0 224.800n {vdd} 234.700n {vdd} 234.750n 0
+ 244.750n 0 244.800n {vdd} 254.700n {vdd} 254.750n 0
+ 265.400n 0 265.450n {vdd} 275.350n {vdd} 275.400n 0
+ 285.400n 0 285.450n {vdd} 295.350n {vdd} 295.400n 0
+ 304.600n 0 304.650n {vdd} 314.550n {vdd} 314.600n 0
+ 324.600n 0 324.650n {vdd} 334.550n {vdd} 334.600n 0
+ 345.200n 0 345.250n {vdd} 355.150n {vdd} 355.200n 0
+ 365.200n 0 365.250n {vdd} 375.150n {vdd} 375.200n 0
+ 384.800n 0 384.850n {vdd} 394.750n {vdd} 394.800n 0
+ 404.800n 0 404.850n {vdd} 414.750n {vdd} 414.800n 0
+ 425.300n 0 425.350n {vdd} 435.250n {vdd} 435.300n 0
+ 445.300n 0 445.350n {vdd} 455.250n {vdd} 455.300n 0
+ 464.700n 0 464.750n {vdd} 474.650n {vdd} 474.700n 0
+ 484.700n 0 484.750n {vdd} 494.650n {vdd} 494.700n 0
+ 505.350n 0 505.400n {vdd} 515.300n {vdd} 515.350n 0
+ 525.350n 0 525.400n {vdd} 535.300n {vdd} 535.350n 0
+ 544.650n 0 544.700n {vdd} 554.600n {vdd} 554.650n 0
+ 564.650n 0 564.700n {vdd} 574.600n {vdd} 574.650n 0
+ 585.000n 0 585.050n {vdd} 594.950n {vdd} 595.000n 0
+ 605.000n 0 605.050n {vdd} 614.950n {vdd} 615.000n 0
+ 625.000n 0 625.050n {vdd} 634.950n {vdd} 635.000n 0
+ 645.000n 0 645.050n {vdd} 654.950n {vdd} 655.000n 0
+ 665.000n 0 665.050n {vdd} 674.950n {vdd} 675.000n 0
+ 685.000n 0 685.050n {vdd} 694.950n {vdd} 695.000n 0
+ 705.000n 0 705.050n {vdd} 714.950n {vdd} 715.000n 0
+ )

* copy A: ideal ref, arm high
XA ref fdv rst vdda clr up upb dn dnb win late vdda 0 pfd
XLA up upb dn dnb win late ld

* copy B: ref through refbuf
Vsrci srci 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
Bsrc src 0 V = v(srci)*v(gate)
Rsrc src rin 50
Cpin rin 0 10f
Xrb rin rbo vddr 0 refbuf
Cwo rbo 0 10f
* refbuf trip points: slow triangle
Vtri tri 0 PWL(0 0 300n {vdd} 600n 0)
Vddt vddt 0 {vdd}
Xrb2 tri rbo2 vddt 0 refbuf
Cwo2 rbo2 0 10f
* copy B: arm low
XB rbo fdv rst 0 clr upn upbn dnn dnbn winn laten vddb 0 pfd
XLB upn upbn dnn dnbn winn laten ld

.option method=trap
.tran 10p 710n 0 100p

.control
run
let h = v(vdda)[0]/2
let vdd = v(vdda)[0]
* reset held by rst
meas tran uprst max v(up) from=1n to=30n
meas tran dnrst max v(dn) from=1n to=30n
echo "rst_up_max_v = $&uprst"
echo "rst_dn_max_v = $&dnrst"
* offsets: td, win sample times
compose tdv values 84n 124n 163n 204n 244n 284n 323n 364n 403n 444n 483n 524n 563n
compose twv values 103n 143n 183n 223n 263n 303n 343n 383n 423n 463n 503n 543n 583n
let i = 0
foreach s 0 p100 m100 p250 m250 p400 m400 p200 m200 p300 m300 p350 m350
  let td = tdv[i]
  let tw = twv[i]
  let tw1 = tw - 20n
  meas tran wu trig v(up) val=$&h rise=1 td=$&td targ v(up) val=$&h fall=1 td=$&td
  meas tran wd trig v(dn) val=$&h rise=1 td=$&td targ v(dn) val=$&h fall=1 td=$&td
  meas tran wv find v(win) at=$&tw
  meas tran wv1 find v(win) at=$&tw1
  meas tran ua when v(up)=$&h rise=1 td=$&td
  meas tran ub when v(up)=$&h rise=2 td=$&td
  meas tran da when v(dn)=$&h rise=1 td=$&td
  meas tran db when v(dn)=$&h rise=2 td=$&td
  let upp = (ub-ua)*1e9
  let dnp = (db-da)*1e9
  echo "up_next_rise_ns_$s = $&upp"
  echo "dn_next_rise_ns_$s = $&dnp"
  let wu_ps = wu*1e12
  let wd_ps = wd*1e12
  echo "up_width_ps_$s = $&wu_ps"
  echo "dn_width_ps_$s = $&wd_ps"
  echo "win_v_$s = $&wv"
  echo "win_v_first_cycle_$s = $&wv1"
  let i = i + 1
end
* complementary pair skew, zero offset
meas tran tur when v(up)=$&h rise=1 td=84n
meas tran tubf when v(upb)=$&h fall=1 td=84n
meas tran tuf when v(up)=$&h fall=1 td=84n
meas tran tubr when v(upb)=$&h rise=1 td=84n
meas tran tdr when v(dn)=$&h rise=1 td=84n
meas tran tdbf when v(dnb)=$&h fall=1 td=84n
meas tran tdf when v(dn)=$&h fall=1 td=84n
meas tran tdbr when v(dnb)=$&h rise=1 td=84n
let sk1 = (tur-tubf)*1e12
let sk2 = (tuf-tubr)*1e12
let sk3 = (tdr-tdbf)*1e12
let sk4 = (tdf-tdbr)*1e12
let sk5 = (tur-tdr)*1e12
echo "skew_up_rise_ps = $&sk1"
echo "skew_up_fall_ps = $&sk2"
echo "skew_dn_rise_ps = $&sk3"
echo "skew_dn_fall_ps = $&sk4"
echo "skew_up_vs_dn_rise_ps = $&sk5"
* reset path, zero offset
meas tran tck when v(ref)=$&h rise=1 td=84n
meas tran tqu when v(xa.qu)=$&h rise=1 td=84n
meas tran tqd when v(xa.qd)=$&h rise=1 td=84n
meas tran trr when v(xa.rr)=$&h rise=1 td=84n
let tq = tqu
if tqd > tqu
  let tq = tqd
end
let rpd = (trr-tq)*1e12
let c2q = (tqu-tck)*1e12
echo "reset_path_ps = $&rpd"
echo "ref_to_qu_ps = $&c2q"
* guard margin, -400 ps cycle
meas tran tldf when v(xa.ld)=$&h fall=1 td=324n
meas tran tflr when v(xa.fl)=$&h rise=1 td=324n
meas tran tfm4 when v(fdv)=$&h rise=1 td=324n
let gslack = (tflr-tldf)*1e12
let gdel = (tflr-tfm4)*1e12
echo "late_guard_slack_m400_ps = $&gslack"
echo "fdiv_to_guard_clock_ps = $&gdel"
* 300 ps lines to window flops
meas tran trd when v(xa.rd)=$&h rise=1 td=84n
meas tran tfd when v(xa.fd)=$&h rise=1 td=84n
let wrd = (trd-tck)*1e12
let wfd = (tfd-tck)*1e12
echo "ref_to_window_clock_ps = $&wrd"
echo "fdiv_to_window_clock_ps = $&wfd"
* late guard on A
meas tran lbefore max v(late) from=31n to=644n
meas tran tf when v(fdv)=$&h rise=1 td=644n
meas tran tl when v(late)=$&h rise=1 td=644n
let lat = (tl-tf)*1e12
meas tran dnheld find v(dn) at=665n
meas tran lclr find v(late) at=680n
meas tran lclr2 find v(late) at=689n
meas tran lagain find v(late) at=709n
echo "late_max_before_stop_v = $&lbefore"
echo "late_after_missing_edge_ps = $&lat"
echo "dn_held_without_ref_v = $&dnheld"
echo "late_in_clr_v = $&lclr"
echo "late_in_clr_after_fdiv_v = $&lclr2"
echo "late_after_clr_release_v = $&lagain"
* B: late never sets
meas tran lnarm max v(laten) from=31n to=710n
echo "late_arm_low_max_v = $&lnarm"
* refbuf delay and duty
meas tran rbr trig v(rin) val=$&h rise=1 td=84n targ v(rbo) val=$&h rise=1 td=84n
meas tran rbf trig v(rin) val=$&h fall=1 td=84n targ v(rbo) val=$&h fall=1 td=84n
meas tran rbh trig v(rbo) val=$&h rise=1 td=84n targ v(rbo) val=$&h fall=1 td=84n
let rbr_ps = rbr*1e12
let rbf_ps = rbf*1e12
let duty = rbh/20n*100
echo "refbuf_delay_rise_ps = $&rbr_ps"
echo "refbuf_delay_fall_ps = $&rbf_ps"
echo "refbuf_duty_pct = $&duty"
* refbuf trip points
meas tran ttu when v(rbo2)=$&h rise=1
meas tran ttd when v(rbo2)=$&h fall=1
meas tran vtu find v(tri) at=$&ttu
meas tran vtd find v(tri) at=$&ttd
let hyst = (vtu-vtd)*1e3
echo "refbuf_trip_rise_v = $&vtu"
echo "refbuf_trip_fall_v = $&vtd"
echo "refbuf_hysteresis_mv = $&hyst"
* supply power, zero offset
meas tran ip avg i(vdda) from=44n to=104n
meas tran ir avg i(vddr) from=44n to=104n
let p_pfd = -ip*vdd*1e6
let p_rb = -ir*vdd*1e6
let p_tot = p_pfd+p_rb
echo "power_pfd_uw = $&p_pfd"
echo "power_refbuf_uw = $&p_rb"
echo "power_total_uw = $&p_tot"
.endc
.end
