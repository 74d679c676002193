* pll: the whole loop, a level above the leaf cells
.subckt pll ref_in clk_out en band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+ hold force forceb sel1 sel0 p2 p1 p0 div_rst pfd_rst arm clr ref fdiv fcnt win late vctrl VDD VSS
* forward path
Xrefbuf ref_in ref VDD VSS refbuf
Xpfd ref fdiv pfd_rst arm clr up upb dn dnb win late VDD VSS pfd
Xcp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref cpo VDD VSS cp
Xlpf cpo vctrl vforce force forceb VDD VSS lpf
Xbias en force sel1 sel0 iref vforce VDD VSS bias
Xvtoi vctrl en nbias pbias VDD VSS vtoi
* oscillator, output and divider
Xvco nbias pbias band3 band2 band1 band0 en ck VDD VSS vco
Xclkbuf ck en clk_out VDD VSS clkbuf
Xdiv ck p2 p1 p0 div_rst en fdiv fcnt VDD VSS divider
* wire loads, 10 fF a route
Cw_ref ref VSS 10f
Cw_up up VSS 10f
Cw_upb upb VSS 10f
Cw_dn dn VSS 10f
Cw_dnb dnb VSS 10f
Cw_win win VSS 10f
Cw_late late VSS 10f
Cw_iref iref VSS 10f
Cw_cpo cpo VSS 10f
Cw_vctrl vctrl VSS 10f
Cw_vforce vforce VSS 10f
Cw_nbias nbias VSS 10f
Cw_pbias pbias VSS 10f
Cw_ck ck VSS 10f
Cw_fdiv fdiv VSS 10f
Cw_fcnt fcnt VSS 10f
.ends pll
