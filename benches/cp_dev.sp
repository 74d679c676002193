cp_dev: charge pump with its bias: Iup, Idn and mismatch over out = 0.5 V to VDD - 0.5 V, hold leakage, late stop, power
* cells: bias cp
Vd VDD 0 {vdd}
Vdp VDDP 0 {vdd}
Vsw vsw 0 0.5
* outs forced over the window
Bo outf 0 V = 0.5 + v(vsw)*({vdd} - 1)
Vhi hi 0 {vdd}
* late rises at 2 ns
Vlt lt 0 PWL(0 0 2n 0 2.05n {vdd})

* up and dn cases a code
Xb_up8 hi 0 0 0 ir_up8 vf_up8 VDD 0 bias
Cf_up8 vf_up8 0 1p
Xc_up8 hi 0 0 hi 0 0 0 0 hi 0 0 0 ir_up8 o_up8 VDD 0 cp
Vm_up8 outf o_up8 0
Xb_dn8 hi 0 0 0 ir_dn8 vf_dn8 VDD 0 bias
Cf_dn8 vf_dn8 0 1p
Xc_dn8 0 hi hi 0 0 0 0 0 hi 0 0 0 ir_dn8 o_dn8 VDD 0 cp
Vm_dn8 outf o_dn8 0
Xb_up16 hi 0 0 0 ir_up16 vf_up16 VDD 0 bias
Cf_up16 vf_up16 0 1p
Xc_up16 hi 0 0 hi 0 0 0 hi 0 0 0 0 ir_up16 o_up16 VDD 0 cp
Vm_up16 outf o_up16 0
Xb_dn16 hi 0 0 0 ir_dn16 vf_dn16 VDD 0 bias
Cf_dn16 vf_dn16 0 1p
Xc_dn16 0 hi hi 0 0 0 0 hi 0 0 0 0 ir_dn16 o_dn16 VDD 0 cp
Vm_dn16 outf o_dn16 0
Xb_up23 hi 0 0 0 ir_up23 vf_up23 VDD 0 bias
Cf_up23 vf_up23 0 1p
Xc_up23 hi 0 0 hi 0 0 0 hi 0 hi hi hi ir_up23 o_up23 VDD 0 cp
Vm_up23 outf o_up23 0
Xb_dn23 hi 0 0 0 ir_dn23 vf_dn23 VDD 0 bias
Cf_dn23 vf_dn23 0 1p
Xc_dn23 0 hi hi 0 0 0 0 hi 0 hi hi hi ir_dn23 o_dn23 VDD 0 cp
Vm_dn23 outf o_dn23 0
Xb_up32 hi 0 0 0 ir_up32 vf_up32 VDD 0 bias
Cf_up32 vf_up32 0 1p
Xc_up32 hi 0 0 hi 0 0 hi 0 0 0 0 0 ir_up32 o_up32 VDD 0 cp
Vm_up32 outf o_up32 0
Xb_dn32 hi 0 0 0 ir_dn32 vf_dn32 VDD 0 bias
Cf_dn32 vf_dn32 0 1p
Xc_dn32 0 hi hi 0 0 0 hi 0 0 0 0 0 ir_dn32 o_dn32 VDD 0 cp
Vm_dn32 outf o_dn32 0
Xb_up40 hi 0 0 0 ir_up40 vf_up40 VDD 0 bias
Cf_up40 vf_up40 0 1p
Xc_up40 hi 0 0 hi 0 0 hi 0 hi 0 0 0 ir_up40 o_up40 VDD 0 cp
Vm_up40 outf o_up40 0
Xb_dn40 hi 0 0 0 ir_dn40 vf_dn40 VDD 0 bias
Cf_dn40 vf_dn40 0 1p
Xc_dn40 0 hi hi 0 0 0 hi 0 hi 0 0 0 ir_dn40 o_dn40 VDD 0 cp
Vm_dn40 outf o_dn40 0
Xb_up63 hi 0 0 0 ir_up63 vf_up63 VDD 0 bias
Cf_up63 vf_up63 0 1p
Xc_up63 hi 0 0 hi 0 0 hi hi hi hi hi hi ir_up63 o_up63 VDD 0 cp
Vm_up63 outf o_up63 0
Xb_dn63 hi 0 0 0 ir_dn63 vf_dn63 VDD 0 bias
Cf_dn63 vf_dn63 0 1p
Xc_dn63 0 hi hi 0 0 0 hi hi hi hi hi hi ir_dn63 o_dn63 VDD 0 cp
Vm_dn63 outf o_dn63 0
* leakage: hold up, hold dn, late up
Xb_hup hi 0 0 0 ir_hup vf_hup VDD 0 bias
Cf_hup vf_hup 0 1p
Xc_hup hi 0 0 hi hi 0 hi hi hi hi hi hi ir_hup o_hup VDD 0 cp
Vm_hup outf o_hup 0
Xb_hdn hi 0 0 0 ir_hdn vf_hdn VDD 0 bias
Cf_hdn vf_hdn 0 1p
Xc_hdn 0 hi hi 0 hi 0 hi hi hi hi hi hi ir_hdn o_hdn VDD 0 cp
Vm_hdn outf o_hdn 0
Xb_lup hi 0 0 0 ir_lup vf_lup VDD 0 bias
Cf_lup vf_lup 0 1p
Xc_lup hi 0 0 hi 0 hi hi hi hi hi hi hi ir_lup o_lup VDD 0 cp
Vm_lup outf o_lup 0
* late stop: code 32, up
Xb_tl hi 0 0 0 ir_tl vf_tl VDD 0 bias
Cf_tl vf_tl 0 1p
Xc_tl hi 0 0 hi 0 lt hi 0 0 0 0 0 ir_tl o_tl VDD 0 cp
Vm_tl outf o_tl 0
* power case: code 32, both dumped
Xb_pw VDDP 0 0 0 ir_pw vf_pw VDDP 0 bias
Cf_pw vf_pw 0 1p
Xc_pw 0 VDDP 0 VDDP 0 0 VDDP 0 0 0 0 0 ir_pw o_pw VDDP 0 cp
Vm_pw outf o_pw 0
* iref: a bias into a code-0 pump
Vir ir_ref ir_m 0
Xb_ir hi 0 0 0 ir_ref vf_ir VDD 0 bias
Cf_ir vf_ir 0 1p
Xc_ir 0 hi 0 hi 0 0 0 0 0 0 0 0 ir_m o_ir VDD 0 cp
Vm_ir outf o_ir 0
.option method=trap klu
.control
* iref and power
op
let irefua = i(vir)*1e6
echo "iref_ua = $&irefua"
let pw = -v(vddp)*i(vdp)*1e3
echo "power_c32_mw = $&pw"
* currents and mismatch a code
dc vsw 0 1 0.04
* worst over codes 16 to 63
let worst = 0
let iup = -i(vm_up8)
let idn = i(vm_dn8)
let mm = abs(200*(iup - idn)/(iup + idn))
let mmax = vecmax(mm)
let iupm = iup[12]*1e6
let idnm = idn[12]*1e6
let iupl = vecmin(iup)*1e6
let iuph = vecmax(iup)*1e6
let idnl = vecmin(idn)*1e6
let idnh = vecmax(idn)*1e6
echo "iup_c8_ua = $&iupm"
echo "idn_c8_ua = $&idnm"
echo "iup_c8_min_ua = $&iupl"
echo "iup_c8_max_ua = $&iuph"
echo "idn_c8_min_ua = $&idnl"
echo "idn_c8_max_ua = $&idnh"
echo "mismatch_c8_pct = $&mmax"
let iup = -i(vm_up16)
let idn = i(vm_dn16)
let mm = abs(200*(iup - idn)/(iup + idn))
let mmax = vecmax(mm)
let iupm = iup[12]*1e6
let idnm = idn[12]*1e6
let iupl = vecmin(iup)*1e6
let iuph = vecmax(iup)*1e6
let idnl = vecmin(idn)*1e6
let idnh = vecmax(idn)*1e6
echo "iup_c16_ua = $&iupm"
echo "idn_c16_ua = $&idnm"
echo "iup_c16_min_ua = $&iupl"
echo "iup_c16_max_ua = $&iuph"
echo "idn_c16_min_ua = $&idnl"
echo "idn_c16_max_ua = $&idnh"
echo "mismatch_c16_pct = $&mmax"
if mmax > worst
  let worst = mmax
end
let iup = -i(vm_up23)
let idn = i(vm_dn23)
let mm = abs(200*(iup - idn)/(iup + idn))
let mmax = vecmax(mm)
let iupm = iup[12]*1e6
let idnm = idn[12]*1e6
let iupl = vecmin(iup)*1e6
let iuph = vecmax(iup)*1e6
let idnl = vecmin(idn)*1e6
let idnh = vecmax(idn)*1e6
echo "iup_c23_ua = $&iupm"
echo "idn_c23_ua = $&idnm"
echo "iup_c23_min_ua = $&iupl"
echo "iup_c23_max_ua = $&iuph"
echo "idn_c23_min_ua = $&idnl"
echo "idn_c23_max_ua = $&idnh"
echo "mismatch_c23_pct = $&mmax"
if mmax > worst
  let worst = mmax
end
let iup = -i(vm_up32)
let idn = i(vm_dn32)
let mm = abs(200*(iup - idn)/(iup + idn))
let mmax = vecmax(mm)
let iupm = iup[12]*1e6
let idnm = idn[12]*1e6
let iupl = vecmin(iup)*1e6
let iuph = vecmax(iup)*1e6
let idnl = vecmin(idn)*1e6
let idnh = vecmax(idn)*1e6
echo "iup_c32_ua = $&iupm"
echo "idn_c32_ua = $&idnm"
echo "iup_c32_min_ua = $&iupl"
echo "iup_c32_max_ua = $&iuph"
echo "idn_c32_min_ua = $&idnl"
echo "idn_c32_max_ua = $&idnh"
echo "mismatch_c32_pct = $&mmax"
if mmax > worst
  let worst = mmax
end
let iup = -i(vm_up40)
let idn = i(vm_dn40)
let mm = abs(200*(iup - idn)/(iup + idn))
let mmax = vecmax(mm)
let iupm = iup[12]*1e6
let idnm = idn[12]*1e6
let iupl = vecmin(iup)*1e6
let iuph = vecmax(iup)*1e6
let idnl = vecmin(idn)*1e6
let idnh = vecmax(idn)*1e6
echo "iup_c40_ua = $&iupm"
echo "idn_c40_ua = $&idnm"
echo "iup_c40_min_ua = $&iupl"
echo "iup_c40_max_ua = $&iuph"
echo "idn_c40_min_ua = $&idnl"
echo "idn_c40_max_ua = $&idnh"
echo "mismatch_c40_pct = $&mmax"
if mmax > worst
  let worst = mmax
end
let iup = -i(vm_up63)
let idn = i(vm_dn63)
let mm = abs(200*(iup - idn)/(iup + idn))
let mmax = vecmax(mm)
let iupm = iup[12]*1e6
let idnm = idn[12]*1e6
let iupl = vecmin(iup)*1e6
let iuph = vecmax(iup)*1e6
let idnl = vecmin(idn)*1e6
let idnh = vecmax(idn)*1e6
echo "iup_c63_ua = $&iupm"
echo "idn_c63_ua = $&idnm"
echo "iup_c63_min_ua = $&iupl"
echo "iup_c63_max_ua = $&iuph"
echo "idn_c63_min_ua = $&idnl"
echo "idn_c63_max_ua = $&idnh"
echo "mismatch_c63_pct = $&mmax"
if mmax > worst
  let worst = mmax
end
echo "cp_mismatch_pct = $&worst"
* leakage
let lk = vecmax(abs(i(vm_hup)))*1e12
echo "hold_leak_up_pa = $&lk"
let lk = vecmax(abs(i(vm_hdn)))*1e12
echo "hold_leak_dn_pa = $&lk"
let lk = vecmax(abs(i(vm_lup)))*1e12
echo "late_leak_up_pa = $&lk"
* late stop: under 10% of 64 uA
tran 5p 6n 0 5p
meas tran tlate when v(lt)=0.9 rise=1
meas tran tstop when i(vm_tl)=-6.4u rise=1
let tls = (tstop - tlate)*1e9
echo "late_stop_ns = $&tls"
.endc
.end
