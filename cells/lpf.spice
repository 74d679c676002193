* lpf: passive third-order loop filter with force switches
.subckt lpf cpo vctrl vforce force forceb VDD VSS
* filter
XC1 cpo VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.00 pF at 2 fF/um2
XR2 cpo nz VSS sky130_fd_pr__res_high_po w=0.69 l=24.35 $ 12.0 kOhm at tt, 27 C; 2x min width for matching
XC2 nz VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50.0 pF at 2 fF/um2
XR3 cpo vctrl VSS sky130_fd_pr__res_high_po w=0.69 l=37.0 $ 18.0 kOhm at tt, 27 C; width as R2
XC3 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 $ 0.046 pF: with vtoi's gate and the route, 0.2 pF
* force switches, nz
XSN2 nz force vforce VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron about 0.5 kOhm: 25 ns on 50 pF
XSP2 nz forceb vforce VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x the NMOS half
* force switches, cpo
XSN1 cpo force vforce VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x smaller for 2 pF: about 10 ns, less leakage
XSP1 cpo forceb vforce VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS half
* force switches, vctrl
XSN3 vctrl force vforce VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: about 1 ns on 0.2 pF
XSP3 vctrl forceb vforce VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the NMOS half
* wire loads
Cw_nz nz VSS 8f $ 160 um route to C2
.ends lpf
