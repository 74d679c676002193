behav_loop: the loop closed on the behavioural twins, tt, M = 10
* cells: refbuf pfd cp lpf vtoi bias vco clkbuf div2 div23
* top: divider pll
Vdd VDD 0 {vdd}
Vl hi 0 {vdd}
Vz lo 0 0
Vsrc src 0 pulse(0 {vdd} -125p 250p 250p 9.75n 20n)
Rsrc src ref_in 50
Vrst div_rst 0 pwl(0 {vdd} 40.1n {vdd} 40.15n 0)
* band 6, code 32: the rule's pick on the twins
* pins: en band=0110 code=100000 hold force forceb sel=01 p=010 div_rst pfd_rst arm clr
Xpll ref_in clk_out hi lo hi hi lo hi lo lo lo lo lo
+ lo lo hi lo hi lo hi lo div_rst div_rst lo hi ref fdiv fcnt win late vctrl VDD 0 pll
Cload clk_out 0 150f
* start 30 mV above lock (0.930 V)
.ic v(vctrl)=0.96 v(xpll.cpo)=0.96 v(xpll.xlpf.nz)=0.96
.option method=trap
.tran 20p 6u 0 20p uic
* frequency and phase near the end
* N = 20 periods between divided edges
.meas tran td1 when v(fdiv)='vdd/2' rise=1 td=4.95u
.meas tran td2 when v(fdiv)='vdd/2' rise=51 td=4.95u
.meas tran f_lock_hz param='50*20/(td2-td1)'
.meas tran lock_error_ppm param='abs(f_lock_hz/1e9-1)*1e6'
.meas tran tr1 when v(ref)='vdd/2' rise=1 td=4.95u
.meas tran phase_error_ps param='(td1-tr1)*1e12'
.meas tran vctrl_end_v avg v(vctrl) from=5u to=6u
.end
