* vco: three-stage current-starved ring with a 4-bit MIM bank on each node
.subckt vco nbias pbias band3 band2 band1 band0 en ck VDD VSS
* stage 1, n3 to n1
XMps1 sp1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58
* ^ PMOS starving, 44 units of vtoi's PMOS unit: band 0 reaches 1.26 GHz at ss, extracted
XMpi1 n1 n3 sp1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt minimum L: 30 um, the largest share of the node's fixed load
XMni1 n1 n3 sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ inverter NMOS, twice minimum L (flicker): 16 um for band 0's span at sf
XMns1 sn1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82.5 l=0.3 ad=23.925 as=23.925 pd=165.58 ps=165.58
* ^ NMOS starving, 44 units of vtoi's NMOS unit: the PMOS side's current
* band bank, node n1
XCb10 n1 s10 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=1
XMs10 s10 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
* ^ bit 0: one unit of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb11 n1 s11 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=2
XMs11 s11 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ^ bit 1: 2 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb12 n1 s12 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=4
XMs12 s12 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* ^ bit 2: 4 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb13 n1 s13 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=8
XMs13 s13 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* ^ bit 3: 8 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
* stage 2, n1 to n2
XMps2 sp2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58
* ^ PMOS starving, 44 units of vtoi's PMOS unit: band 0 reaches 1.26 GHz at ss, extracted
XMpi2 n2 n1 sp2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt minimum L: 30 um, the largest share of the node's fixed load
XMni2 n2 n1 sn2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ inverter NMOS, twice minimum L (flicker): 16 um for band 0's span at sf
XMns2 sn2 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82.5 l=0.3 ad=23.925 as=23.925 pd=165.58 ps=165.58
* ^ NMOS starving, 44 units of vtoi's NMOS unit: the PMOS side's current
* band bank, node n2
XCb20 n2 s20 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=1
XMs20 s20 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
* ^ bit 0: one unit of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb21 n2 s21 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=2
XMs21 s21 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ^ bit 1: 2 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb22 n2 s22 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=4
XMs22 s22 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* ^ bit 2: 4 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb23 n2 s23 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=8
XMs23 s23 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* ^ bit 3: 8 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
* stage 3, n2 to n3
XMps3 sp3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58
* ^ PMOS starving, 44 units of vtoi's PMOS unit: band 0 reaches 1.26 GHz at ss, extracted
XMpi3 n3 n2 sp3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt minimum L: 30 um, the largest share of the node's fixed load
XMni3 n3 n2 sn3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ inverter NMOS, twice minimum L (flicker): 16 um for band 0's span at sf
XMns3 sn3 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82.5 l=0.3 ad=23.925 as=23.925 pd=165.58 ps=165.58
* ^ NMOS starving, 44 units of vtoi's NMOS unit: the PMOS side's current
* band bank, node n3
XCb30 n3 s30 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=1
XMs30 s30 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
* ^ bit 0: one unit of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb31 n3 s31 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=2
XMs31 s31 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ^ bit 1: 2 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb32 n3 s32 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=4
XMs32 s32 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* ^ bit 2: 4 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
XCb33 n3 s33 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=8
XMs33 s33 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* ^ bit 3: 8 units of 2.52 um for the bank ratio; switch 0.95 um a unit, Ron x C about 15 ps
* start and stop
XMpu n1 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ holds n1 at VDD with en low; minimum, little load on n1
* first buffer, nb = NAND(n1, en)
XMb1p nb n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* ^ first stage PMOS: 1.7 um centres ck's duty over the corners
XMb1n nb n1 xb VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
* ^ first stage NMOS: with XMb1p, 2.74 um of gate on n1, a light load
XMb1e xb en VSS VSS sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=6.82 ps=6.82
* ^ park footer, three times XMb1n: keeps the pull-down strong
XMb1q nb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ park pull-up of nb: minimum, a static level only
XMb2p ck nb VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
* ^ second stage PMOS: cancels the first stage's skew, drives ck's 25 fF
XMb2n ck nb VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ^ second stage NMOS: 3.2 um centres the duty at every corner
.ends vco
