* vco: three-stage current-starved ring with a 4-bit binary-weighted MIM bank on each node and
* its first buffer (misty-lock).
* Ports: nbias, pbias (starving gate biases from vtoi), band3 band2 band1 band0 (band code, 0 fastest:
*        all switches off; 15 slowest), en (high: run; low: ring held, no current, ck parked low), ck
*        (buffered ring node n1, rail to rail, drives about 25 fF), VDD, VSS.
* Ring: stage i inverts n(i-1) into n(i); PMOS and NMOS starving devices mirror the same vtoi current
* (32 x its unit diodes), so rise and fall slew alike (the design review, finding D9).
.subckt vco nbias pbias band3 band2 band1 band0 en ck VDD VSS
* stage 1: n3 -> n1
XMps1 sp1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6
* ^ PMOS starving, 32 x vtoi's PMOS diode (5/0.35): 1 to 2.5 mA while charging; wide for a small Vdsat, so the ring keeps its swing and speed (the ring runs lightly starved)
XMpi1 n1 n3 sp1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt at its minimum L 0.35: its gate is most of the node's fixed capacitance; 30 um sets the unstarved ceiling (about 2.5 GHz tt, 1.75 GHz ss in band 0) above the 1.3 GHz ss target
XMni1 n1 n3 sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ inverter NMOS, lvt, L 0.3 (twice minimum, flicker); a third of the PMOS width for a mid-rail trip point
XMns1 sn1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6
* ^ NMOS starving, 32 x vtoi's NMOS diode (1.875/0.3): same current as the PMOS one (finding D9)
XCf1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
* ^ fixed MIM, two units like the bank's: this share of the node capacitance follows the cap corner with the bank; with the inverter gates (most of it) the node holds about 150 fF in band 0, so a unit step stays under 8% at cap high (one unit left 8.7% at sf)
XCb10 n1 s10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMs10 s10 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ^ bit 0: 1 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 1 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb11 n1 s11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMs11 s11 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* ^ bit 1: 2 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 2 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb12 n1 s12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMs12 s12 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* ^ bit 2: 4 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 4 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb13 n1 s13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMs13 s13 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* ^ bit 3: 8 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 8 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
* stage 2: n1 -> n2
XMps2 sp2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6
* ^ PMOS starving, 32 x vtoi's PMOS diode (5/0.35): 1 to 2.5 mA while charging; wide for a small Vdsat, so the ring keeps its swing and speed (the ring runs lightly starved)
XMpi2 n2 n1 sp2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt at its minimum L 0.35: its gate is most of the node's fixed capacitance; 30 um sets the unstarved ceiling (about 2.5 GHz tt, 1.75 GHz ss in band 0) above the 1.3 GHz ss target
XMni2 n2 n1 sn2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ inverter NMOS, lvt, L 0.3 (twice minimum, flicker); a third of the PMOS width for a mid-rail trip point
XMns2 sn2 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6
* ^ NMOS starving, 32 x vtoi's NMOS diode (1.875/0.3): same current as the PMOS one (finding D9)
XCf2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
* ^ fixed MIM, two units like the bank's: this share of the node capacitance follows the cap corner with the bank; with the inverter gates (most of it) the node holds about 150 fF in band 0, so a unit step stays under 8% at cap high (one unit left 8.7% at sf)
XCb20 n2 s20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMs20 s20 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ^ bit 0: 1 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 1 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb21 n2 s21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMs21 s21 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* ^ bit 1: 2 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 2 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb22 n2 s22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMs22 s22 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* ^ bit 2: 4 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 4 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb23 n2 s23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMs23 s23 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* ^ bit 3: 8 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 8 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
* stage 3: n2 -> n3
XMps3 sp3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6
* ^ PMOS starving, 32 x vtoi's PMOS diode (5/0.35): 1 to 2.5 mA while charging; wide for a small Vdsat, so the ring keeps its swing and speed (the ring runs lightly starved)
XMpi3 n3 n2 sp3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt at its minimum L 0.35: its gate is most of the node's fixed capacitance; 30 um sets the unstarved ceiling (about 2.5 GHz tt, 1.75 GHz ss in band 0) above the 1.3 GHz ss target
XMni3 n3 n2 sn3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ inverter NMOS, lvt, L 0.3 (twice minimum, flicker); a third of the PMOS width for a mid-rail trip point
XMns3 sn3 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.6 ps=120.6
* ^ NMOS starving, 32 x vtoi's NMOS diode (1.875/0.3): same current as the PMOS one (finding D9)
XCf3 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
* ^ fixed MIM, two units like the bank's: this share of the node capacitance follows the cap corner with the bank; with the inverter gates (most of it) the node holds about 150 fF in band 0, so a unit step stays under 8% at cap high (one unit left 8.7% at sf)
XCb30 n3 s30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMs30 s30 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ^ bit 0: 1 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 1 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb31 n3 s31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMs31 s31 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* ^ bit 1: 2 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 2 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb32 n3 s32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMs32 s32 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* ^ bit 2: 4 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 4 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
XCb33 n3 s33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMs33 s33 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* ^ bit 3: 8 MIM unit(s) of 2 x 2 um (the minimum) and a switch of 8 x 0.6 um: Ron x C about 15 ps against 300 ps edges; off, its junction (about 0.5 fF a unit) leaves little of the unit on the node
* start and stop
XMpu n1 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ en low: holds n1 at VDD while the starving devices are off (ck is parked low by the first buffer); minimum size, little load on n1
* first buffer: nb = NAND(n1, en), then ck = not nb; balanced with clkbuf on the real ck edges (the design
* review, finding C5; duty bench at the five corners, docs/notes/clkbuf.md). n1's edges are slow (about
* 300 ps), so the first stage's trip point sets ck's duty, and it moves with the N/P skew of the corner (high
* at sf, low at fs). The second inverter, driven by nb's slower edges, moves its edges the other way at a
* skewed corner, so a large second stage on a small first one cancels much of the first's skew.
* en low (standby, finding C7): the footer cuts the first stage's pull-down and XMb1q lifts nb, so ck parks
* LOW with no current: the divider's TSPC prescaler draws about 58 uA at tt with ck held high (a dynamic node
* floats to mid-rail) and 0.1 uA with ck held low.
XMb1p nb n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* ^ first stage PMOS: with the NMOS stack a trip point a little under mid-rail, where ck's duty centres over the corners
XMb1n nb n1 xb VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
* ^ first stage NMOS: with the PMOS 2.84 um of gate on n1, as the first cut's buffer (about 4 fF), so the ring's tuning is unchanged
XMb1e xb en VSS VSS sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=6.82 ps=6.82
* ^ park footer: three times XMb1n, so the stack keeps most of its pull-down; gate on en only, no load on n1
XMb1q nb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ park pull-up of nb: minimum, it holds a static level only (about 0.5 fF on nb)
XMb2p ck nb VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
* ^ second stage PMOS: twice the first cut's 4.8 um; its gate slows nb just enough to cancel the first stage's skew at sf (4.8 um left ck at sf 1.7 points under fs; 14.4 um put it 1.4 points over at 1.1 GHz) and it drives ck's 25 fF with fast edges
XMb2n ck nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ second stage NMOS: P/N 2.4, as the first cut
* wire loads (floorplan estimate)
Cw_n1 n1 VSS 12f
* ^ ring node: route about 4 fF, MIM bottom plates of 17 units about 6 fF, switch-side routing 2 fF
Cw_sp1 sp1 VSS 3f
Cw_sn1 sn1 VSS 2f
Cw_s10 s10 VSS 1f
Cw_s11 s11 VSS 1f
Cw_s12 s12 VSS 1f
Cw_s13 s13 VSS 1f
Cw_n2 n2 VSS 12f
* ^ ring node: route about 4 fF, MIM bottom plates of 17 units about 6 fF, switch-side routing 2 fF
Cw_sp2 sp2 VSS 3f
Cw_sn2 sn2 VSS 2f
Cw_s20 s20 VSS 1f
Cw_s21 s21 VSS 1f
Cw_s22 s22 VSS 1f
Cw_s23 s23 VSS 1f
Cw_n3 n3 VSS 12f
* ^ ring node: route about 4 fF, MIM bottom plates of 17 units about 6 fF, switch-side routing 2 fF
Cw_sp3 sp3 VSS 3f
Cw_sn3 sn3 VSS 2f
Cw_s30 s30 VSS 1f
Cw_s31 s31 VSS 1f
Cw_s32 s32 VSS 1f
Cw_s33 s33 VSS 1f
Cw_nb nb VSS 2f
* ^ nb: the second stage's 13.6 um of gate in three fingers and their route
Cw_xb xb VSS 1f
* ^ xb: between the first stage's NMOS and its footer, abutted
.ends vco
