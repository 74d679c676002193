bias_dev: bias cell: iref at the corner, vforce into 52 pF stepped vmid -> vlo -> vhi, residual 0.4 us after each step
* cells: bias cp
Vd VDD 0 {vdd}
* en low at dc: off current
Ven en 0 dc 0 PWL(0 {vdd} 4.2u {vdd} 4.2001u 0)
* sel (the pin table's encoding): 01 (vmid), 00 (vlo) at 2 us, 10 (vhi) at 3 us
Vs1 sel1 0 PWL(0 0 3u 0 3.0001u {vdd})
Vs0 sel0 0 PWL(0 {vdd} 2u {vdd} 2.0001u 0)
Xb en en sel1 sel0 irefb vforce VDD 0 bias
Vir irefb iref 0
* 52 pF, the filter's C1 + C2
XCf vforce 0 sky130_fd_pr__cap_mim_m3_1 w=161 l=161
* pump as iref's load, code 0
Xc 0 hi 0 hi 0 0 0 0 0 0 0 0 iref out VDD 0 cp
Vhi hi 0 {vdd}
Vo out 0 {vdd/2}
.option method=trap
.control
* supply current when off
op
let ioffna = -i(vd)*1e9
echo "off_current_na = $&ioffna"
tran 1n 4.6u 0 1n
* residual at 0.4 us, settled at 0.95 us
meas tran vmid_end find v(vforce) at=1.95u
meas tran vlo_04 find v(vforce) at=2.4u
meas tran vlo_end find v(vforce) at=2.95u
meas tran vhi_04 find v(vforce) at=3.4u
meas tran vhi_end find v(vforce) at=3.95u
meas tran vdd_v find v(vdd) at=1u
meas tran iref_a avg i(vir) from=1.8u to=1.95u
meas tran ion avg i(vd) from=1.8u to=1.95u
* residual and static error
let rlo = abs(vlo_04 - vlo_end)*1e3
let rhi = abs(vhi_04 - vhi_end)*1e3
let elo = (vlo_end - 0.3*vdd_v)*1e3
let emid = (vmid_end - 0.5*vdd_v)*1e3
let ehi = (vhi_end - 0.7*vdd_v)*1e3
let irefua = iref_a*1e6
let pon = -ion*vdd_v*1e3
echo "iref_ua = $&irefua"
echo "vforce_residual_lo_mv = $&rlo"
echo "vforce_residual_hi_mv = $&rhi"
echo "vforce_err_mid_mv = $&emid"
echo "vforce_err_lo_mv = $&elo"
echo "vforce_err_hi_mv = $&ehi"
echo "bias_cp_c0_power_mw = $&pon"
.endc
.end
