* clkbuf: AC-coupled, self-biased output clock buffer with a park input
.subckt clkbuf in en out VDD VSS

* AC coupling and self-bias
XCc ac in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* ^ 7 x 7 um, about 102 fF: ten times I1's input, so ac swings nearly rail to rail
XRf s1 ac VSS sky130_fd_pr__res_high_po w=0.35 l=60
* ^ about 61 kOhm: Rf x Cc 6.8 ns; narrowest and shortest, little load on s1

* I1, a NOR with enb: fast stage, gate about 8 fF on ck
* its PMOS sets the chain's duty offset, about 1.2 points a um; 4.2 um read 0.35 high
* (mean of 30 mismatch samples 50.1 to 51.2% at sf, fs, ss, tt), 3.9 um centres it.
XN1 s1 ac VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XP1 s1 ac x1 VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XP1e x1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
* ^ I1's park header: twice XP1's width, so the stack keeps most of XP1's pull-up; its gate is on enb only
XN1e s1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ park pull-down of s1: minimum, it holds a static level only (about 0.5 fF on s1)
XIen enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ enb = not en: minimum static inverter
* I2, slow: fanout 3; 1.5 x the minimum for mismatch
XN2 s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
* I3, fast: fanout 1; 1.5 x the minimum for mismatch
XN3 s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP3 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
* I4, slow: fanout 3.3; 1.5 x the minimum for mismatch
XN4 s4 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP4 s4 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
* I5, driver: fanout about 2 into 150 fF
XN5 out s4 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP5 out s4 VDD VDD sky130_fd_pr__pfet_01v8 w=39 l=0.15 ad=11.31 as=11.31 pd=78.58 ps=78.58

* wire loads, floorplan estimate
Cbp_in in VSS 2f $ Cc's bottom plate, on the driven side
Cw_ac ac VSS 2f $ 2 fanouts
Cw_s1 s1 VSS 2f $ 2 fanouts
Cw_x1 x1 VSS 1f $ abutted stack node
Cw_enb enb VSS 1f $ 2 gates
Cw_s2 s2 VSS 1f $ 1 fanout
Cw_s3 s3 VSS 1f $ 1 fanout
Cw_s4 s4 VSS 2f $ 1 fanout over 54 um of fingers
.ends clkbuf
