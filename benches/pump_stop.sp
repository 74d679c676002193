pump_stop: pfd + cp with the reference stopped, pump current off within 2 ns
* cells: pfd cp bias
Vdd VDD 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
* ref's last edge at 60 ns
Vrefp refp 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
Bref ref 0 V = v(refp) * (time < 70e-9 ? 1 : 0)
Vfdiv fdiv 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
* clr high to 30 ns: late has no reset
Vclr clr 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
* pfd: ref fdiv rst arm clr up upb dn dnb win late
Xpfd ref fdiv lo hi clr up upb dn dnb win late VDD 0 pfd
* bias: en force sel1 sel0 iref vforce; sel 01 (vmid), as the logic in lock
Xbias hi lo lo hi iref vforce VDD 0 bias
* cp: up upb dn dnb hold late code5..code0 iref out
Xcp up upb dn dnb lo late hi lo lo lo lo lo iref out VDD 0 cp
* out held, current read
Vout out 0 0.9
* wire loads
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_late late 0 10f
Cw_iref iref 0 10f
.option method=trap
.tran 5p 140n 0 5p
.control
run
* off time, current after 2 ns, charge
let ia = abs(i(vout))
meas tran ipk max ia from=80n to=90n
let thr = 0.1 * ipk
meas tran toff when ia=thr fall=last
meas tran imax2 max ia from=82n to=140n
meas tran q integ i(vout) from=79n to=95n
let pump_off_ns = (toff - 80n) * 1e9
let i_after_2ns_ua = imax2 * 1e6
let guard_charge_fc = abs(q) * 1e15
let icp_ua = ipk * 1e6
echo "pump_off_ns = $&pump_off_ns"
echo "i_after_2ns_ua = $&i_after_2ns_ua"
echo "guard_charge_fc = $&guard_charge_fc"
echo "icp_peak_ua = $&icp_ua"
.endc
.end
