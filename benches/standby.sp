standby: the whole PLL with en low, total supply current and the level of clk_out
* cells: refbuf pfd cp lpf vtoi bias vco clkbuf div2 div23
* top: divider pll
* levels above, relative to this folder
.include ../top/divider.spice
.include ../top/pll.spice
.options klu
Vdd VDD 0 {vdd}
* logic levels, own supply
Vlog VL 0 {vdd}
* ref stopped to 40 ns, then 50 MHz
Vref ref_in 0 PULSE(0 {vdd} 40n 200p 200p 9.8n 20n)
* standby levels: en 0, codes kept, sel 01 (vmid, as the logic leaves it)
Ven en 0 0
Vb3 band3 0 0
Vb2 band2 VL 0
Vb1 band1 VL 0
Vb0 band0 0 0
Vc5 code5 VL 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhold hold VL 0
Vforce force 0 0
Vforceb forceb VL 0
Vsel1 sel1 0 0
Vsel0 sel0 VL 0
Vp2 p2 0 0
Vp1 p1 VL 0
Vp0 p0 0 0
Vdivrst div_rst VL 0
Vpfdrst pfd_rst VL 0
Varm arm 0 0
Vclr clr VL 0
Xpll ref_in clk_out en band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+ hold force forceb sel1 sel0 p2 p1 p0 div_rst pfd_rst arm clr ref fdiv fcnt win late vctrl VDD 0 pll
Cload clk_out 0 150f
.control
tran 50p 80n 0 50p
* stopped 20-40 ns, running 40-80 ns
meas tran istop avg i(vdd) from=20n to=40n
meas tran irun avg i(vdd) from=40n to=80n
meas tran vout max v(clk_out) from=0 to=80n
let istopu = -1e6*istop
let irunu = -1e6*irun
let iw = max(istopu, irunu)
echo "standby_stopped_ua = $&istopu"
echo "standby_running_ua = $&irunu"
echo "standby_analog_ua = $&iw"
echo "clk_out_v = $&vout"
.endc
.end
