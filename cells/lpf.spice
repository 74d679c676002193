* lpf: passive third-order loop filter with force switches
.subckt lpf cpo vctrl vforce force forceb VDD VSS
* filter
XC1 cpo VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.00 pF at 2 fF/um2
XR2 cpo nz VSS sky130_fd_pr__res_high_po w=0.69 l=24.35 $ 12.0 kOhm at tt, 27 C; 2x min width for matching
XC2 nz VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50.0 pF at 2 fF/um2
XR3 cpo vctrl VSS sky130_fd_pr__res_high_po w=0.69 l=37.0 $ 18.0 kOhm at tt, 27 C; width as R2
XC3 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 $ 0.046 pF: with vtoi's gate and the route, 0.2 pF
* force switches: lvt on both sides (Design review, G1 follow-up). At sf (-40 C, 1.71 V) the standard halves
* barely conduct near 0.6 VDD and the standard NMOS is off at 0.7 VDD; lvt halves settle every tap in 0.4 us.
* Held, the switches sit between nodes at 0.5 V to VDD - 0.5 V with gates at the far rail: their off current
* is mostly junction leakage (pfet lvt about 1.5 pA/um at fs, 125 C, a fifth of the standard pfet's), plus
* some channel current in the lvt PMOS near VDD - 0.5 V at fs: under 0.3 nA in all.
* force switches, nz
XSN2 nz force vforce VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: 0.76 kOhm at vmid at sf, 2.1 kOhm at ss (standard: 3.5 and 5.4); 50 pF settles at vlo and vmid
XSP2 nz forceb vforce VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt (L min 0.35): 0.82 kOhm at vhi at sf and 0.85 at ss, 41 ns on 50 pF where the NMOS is off
* force switches, cpo
XSN1 cpo force vforce VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 kOhm at vmid at sf: against R2 12 kOhm, cpo keeps a fifth of nz's residual
XSP1 cpo forceb vforce VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.3 kOhm at vhi at sf, as the NMOS half at vmid
* force switches, vctrl
XSN3 vctrl force vforce VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt minimum width: 7 kOhm at vmid at sf; small for C3 (0.2 pF)
XSP3 vctrl forceb vforce VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 kOhm at vhi at sf: against R3 18 kOhm, vctrl keeps a third of cpo's residual; both halves 0.72 fF on vctrl
* wire loads
Cw_nz nz VSS 8f $ 160 um route to C2
.ends lpf
