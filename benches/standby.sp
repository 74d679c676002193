standby: the whole PLL with en low, total supply current and the level of clk_out
* cells: refbuf pfd cp lpf vtoi bias vco clkbuf div2 div23
* top: divider pll
* The plan (architecture), Budgets, standby current; the design review, finding C7. The whole PLL
* (top/pll.spice) on one supply VDD, clk_out into the converter's 150 fF. The logic inputs are sources on
* their own supply, at the levels the logic leaves in standby (doc/logic.md, Sequencer: the analog blocks
* powered down, band and pump codes kept):
*   en = 0 (bias, vtoi, vco off; clkbuf parked), band = 6 and code = 32 (kept codes, mid-range),
*   hold = 1 (pump held), force = 0 / forceb = 1 (filter not forced), sel = 00, M = 10 (p = 010),
*   div_rst = 1, pfd_rst = 1, arm = 0, clr = 1.
* Two cases in one transient (an operating point alone does not converge at sf: floating dynamic nodes of
* the divider and the held filter), the worst printed as the figure:
*   reference stopped (ref_in low): supply current averaged from 20 to 40 ns;
*   reference running (ref_in 50 MHz from its own source from 40 ns, 200 ps edges, as the 50 ohm pin):
*     supply current averaged over the next two reference periods, 40 to 80 ns.
* Prints standby_ua (the larger of the two, uA), clk_out_v (the highest level of clk_out over the run, V),
* and the two cases' currents (standby_stopped_ua, standby_running_ua).
* Under sign-off the cells come from the netlist; the two levels above are read by the .include lines
* below (relative to this folder). With tools/dev-sim, which includes them from the top: lines above,
* the run folder's parent needs a link top -> the project's top/ (doc/notes/clkbuf.md, Standby).
.include ../top/divider.spice
.include ../top/pll.spice
.options klu
Vdd VDD 0 {vdd}
Vlog VL 0 {vdd}
Vref ref_in 0 PULSE(0 {vdd} 40n 200p 200p 9.8n 20n)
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
Vsel0 sel0 0 0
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
meas tran istop avg i(vdd) from=20n to=40n
meas tran irun avg i(vdd) from=40n to=80n
meas tran vout max v(clk_out) from=0 to=80n
let istopu = -1e6*istop
let irunu = -1e6*irun
let iw = max(istopu, irunu)
echo "standby_stopped_ua = $&istopu"
echo "standby_running_ua = $&irunu"
echo "standby_ua = $&iw"
echo "clk_out_v = $&vout"
.endc
.end
