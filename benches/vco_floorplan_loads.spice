* floorplan wire loads
Cw_n1 n1 VSS 12f
* ^ ring node: route 4, strap 5, gate stubs 3 fF
Cw_sp1 sp1 VSS 3f
Cw_sn1 sn1 VSS 2f
Cw_s10 s10 VSS 1.06f
* ^ switch nets: route 0.5 fF + 0.56 fF a unit
Cw_s11 s11 VSS 1.62f
Cw_s12 s12 VSS 2.74f
Cw_s13 s13 VSS 4.98f
Cw_n2 n2 VSS 12f
* ^ ring node: route 4, strap 5, gate stubs 3 fF
Cw_sp2 sp2 VSS 3f
Cw_sn2 sn2 VSS 2f
Cw_s20 s20 VSS 1.06f
* ^ switch nets: route 0.5 fF + 0.56 fF a unit
Cw_s21 s21 VSS 1.62f
Cw_s22 s22 VSS 2.74f
Cw_s23 s23 VSS 4.98f
Cw_n3 n3 VSS 12f
* ^ ring node: route 4, strap 5, gate stubs 3 fF
Cw_sp3 sp3 VSS 3f
Cw_sn3 sn3 VSS 2f
Cw_s30 s30 VSS 1.06f
* ^ switch nets: route 0.5 fF + 0.56 fF a unit
Cw_s31 s31 VSS 1.62f
Cw_s32 s32 VSS 2.74f
Cw_s33 s33 VSS 4.98f
Cw_nb nb VSS 2f
* ^ nb: second stage's gate and route
Cw_xb xb VSS 1f
* ^ xb: first stage to footer, abutted
