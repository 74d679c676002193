* vco: three-stage current-starved ring with a 4-bit binary-weighted MIM bank on each node and
* its first buffer (misty-lock).
* Ports: nbias, pbias (starving gate biases from vtoi), band3 band2 band1 band0 (band code, 0 fastest:
*        all switches off; 15 slowest), en (high: run; low: ring held, no current, ck parked low), ck
*        (buffered ring node n1, rail to rail, drives about 25 fF), VDD, VSS.
* Ring: stage i inverts n(i-1) into n(i); PMOS and NMOS starving devices mirror the same vtoi current
* (44 x its unit diodes), so rise and fall slew alike (the design review, finding D9).
* Third cut, band plan for extraction and drift (the design review, finding C8): no fixed MIM units; the
* bank's unit is 2.52 x 2.52 um (was 2 x 2) for a larger bank ratio; 44 starving units (was 32) and a 16 um
* inverter NMOS (was 10) for band 0's speed at ss and the overlap at sf. Figures: doc/notes/vco.md,
* "Third cut: band plan for extraction and drift (C8)". The cell is drawn (layout/vco.tcl): it carries no
* wire loads, since every bench simulates its extraction, which holds the real ones.
.subckt vco nbias pbias band3 band2 band1 band0 en ck VDD VSS
* stage 1: n3 -> n1
XMps1 sp1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58
* ^ PMOS starving, 44 units of vtoi's 5/0.35 PMOS diode unit (11 x vtoi's m = 4 diode): 36 units met the band plan on the schematic with floorplan wire loads (ss band 0 at VDD - 0.5 V 1.316 GHz) but the drawn ring's extraction left 1.121 GHz at ss; 44 units give 1.260 GHz extracted at ss with band 15 at 0.5 V 0.845 GHz at ff (doc/notes/vco.md, movement); wide for a small Vdsat, so the ring keeps its swing (lightly starved)
XMpi1 n1 n3 sp1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt at its minimum L 0.35: its gate is the largest share of the node's fixed capacitance; kept at 30 um (40 um ran slower at ss, 1.140 against 1.293 GHz, and cut the sf overlap)
XMni1 n1 n3 sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ inverter NMOS, lvt, L 0.3 (twice minimum, flicker); 16 um (second cut 10): at sf the slow NMOS edge squeezed band 0's span, and with the larger bank the worst overlap at sf was 21%; 16 um gave 41% with coverage kept (22 um: ss band 0 4.8% slower)
XMns1 sn1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82.5 l=0.3 ad=23.925 as=23.925 pd=165.58 ps=165.58
* ^ NMOS starving, 44 units of vtoi's 1.875/0.3 NMOS diode unit: the same current as the PMOS one (finding D9)
XCb10 n1 s10 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=1
XMs10 s10 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
* ^ bit 0: 1 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 1 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb11 n1 s11 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=2
XMs11 s11 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ^ bit 1: 2 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 2 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb12 n1 s12 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=4
XMs12 s12 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* ^ bit 2: 4 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 4 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb13 n1 s13 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=8
XMs13 s13 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* ^ bit 3: 8 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 8 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
* stage 2: n1 -> n2
XMps2 sp2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58
* ^ PMOS starving, 44 units of vtoi's 5/0.35 PMOS diode unit (11 x vtoi's m = 4 diode): 36 units met the band plan on the schematic with floorplan wire loads (ss band 0 at VDD - 0.5 V 1.316 GHz) but the drawn ring's extraction left 1.121 GHz at ss; 44 units give 1.260 GHz extracted at ss with band 15 at 0.5 V 0.845 GHz at ff (doc/notes/vco.md, movement); wide for a small Vdsat, so the ring keeps its swing (lightly starved)
XMpi2 n2 n1 sp2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt at its minimum L 0.35: its gate is the largest share of the node's fixed capacitance; kept at 30 um (40 um ran slower at ss, 1.140 against 1.293 GHz, and cut the sf overlap)
XMni2 n2 n1 sn2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ inverter NMOS, lvt, L 0.3 (twice minimum, flicker); 16 um (second cut 10): at sf the slow NMOS edge squeezed band 0's span, and with the larger bank the worst overlap at sf was 21%; 16 um gave 41% with coverage kept (22 um: ss band 0 4.8% slower)
XMns2 sn2 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82.5 l=0.3 ad=23.925 as=23.925 pd=165.58 ps=165.58
* ^ NMOS starving, 44 units of vtoi's 1.875/0.3 NMOS diode unit: the same current as the PMOS one (finding D9)
XCb20 n2 s20 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=1
XMs20 s20 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
* ^ bit 0: 1 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 1 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb21 n2 s21 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=2
XMs21 s21 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ^ bit 1: 2 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 2 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb22 n2 s22 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=4
XMs22 s22 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* ^ bit 2: 4 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 4 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb23 n2 s23 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=8
XMs23 s23 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* ^ bit 3: 8 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 8 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
* stage 3: n2 -> n3
XMps3 sp3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 ad=63.8 as=63.8 pd=440.58 ps=440.58
* ^ PMOS starving, 44 units of vtoi's 5/0.35 PMOS diode unit (11 x vtoi's m = 4 diode): 36 units met the band plan on the schematic with floorplan wire loads (ss band 0 at VDD - 0.5 V 1.316 GHz) but the drawn ring's extraction left 1.121 GHz at ss; 44 units give 1.260 GHz extracted at ss with band 15 at 0.5 V 0.845 GHz at ff (doc/notes/vco.md, movement); wide for a small Vdsat, so the ring keeps its swing (lightly starved)
XMpi3 n3 n2 sp3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* ^ inverter PMOS, lvt at its minimum L 0.35: its gate is the largest share of the node's fixed capacitance; kept at 30 um (40 um ran slower at ss, 1.140 against 1.293 GHz, and cut the sf overlap)
XMni3 n3 n2 sn3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ inverter NMOS, lvt, L 0.3 (twice minimum, flicker); 16 um (second cut 10): at sf the slow NMOS edge squeezed band 0's span, and with the larger bank the worst overlap at sf was 21%; 16 um gave 41% with coverage kept (22 um: ss band 0 4.8% slower)
XMns3 sn3 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82.5 l=0.3 ad=23.925 as=23.925 pd=165.58 ps=165.58
* ^ NMOS starving, 44 units of vtoi's 1.875/0.3 NMOS diode unit: the same current as the PMOS one (finding D9)
XCb30 n3 s30 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=1
XMs30 s30 band0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
* ^ bit 0: 1 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 1 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb31 n3 s31 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=2
XMs31 s31 band1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* ^ bit 1: 2 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 2 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb32 n3 s32 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=4
XMs32 s32 band2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* ^ bit 2: 4 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 4 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
XCb33 n3 s33 sky130_fd_pr__cap_mim_m3_1 w=2.52 l=2.52 m=8
XMs33 s33 band3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* ^ bit 3: 8 MIM unit(s) of 2.52 x 2.52 um (by area 1.59 x the 2 x 2 um unit: the bank ratio C8 asks for; one size for every bit) and a switch of 8 x 0.95 um (0.6 um a 2 x 2 unit, scaled with the unit's capacitance): Ron x C about 15 ps as before; off, its junction leaves little of the unit on the node
* start and stop
XMpu n1 en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ en low: holds n1 at VDD while the starving devices are off (ck is parked low by the first buffer); minimum size, little load on n1
* first buffer: nb = NAND(n1, en), then ck = not nb; balanced with clkbuf on the real ck edges (the design
* review, finding C5; duty bench at the five corners, doc/notes/clkbuf.md). n1's edges are slow (about
* 300 ps), so the first stage's trip point sets ck's duty, and it moves with the N/P skew of the corner (high
* at sf, low at fs). The second inverter, driven by nb's slower edges, moves its edges the other way at a
* skewed corner, so a large second stage on a small first one cancels much of the first's skew.
* en low (standby, finding C7): the footer cuts the first stage's pull-down and XMb1q lifts nb, so ck parks
* LOW with no current: the divider's TSPC prescaler draws about 58 uA at tt with ck held high (a dynamic node
* floats to mid-rail) and 0.1 uA with ck held low.
XMb1p nb n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* ^ first stage PMOS: with the NMOS stack a trip point a little under mid-rail, where ck's duty centres over the corners; 1.7 um (was 1.8) with the third cut's ring and its extraction, whose n1 edges put fs 0.2 points over the duty limit (doc/failures.md F18)
XMb1n nb n1 xb VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
* ^ first stage NMOS: with the PMOS 2.84 um of gate on n1, as the first cut's buffer (about 4 fF), so the ring's tuning is unchanged
XMb1e xb en VSS VSS sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=6.82 ps=6.82
* ^ park footer: three times XMb1n, so the stack keeps most of its pull-down; gate on en only, no load on n1
XMb1q nb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ park pull-up of nb: minimum, it holds a static level only (about 0.5 fF on nb)
XMb2p ck nb VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
* ^ second stage PMOS: its gate slows nb just enough to cancel the first stage's skew between sf and fs, and it drives ck's 25 fF with fast edges; 8.4 um with the third cut's extracted ring (9.6 on the second cut's schematic; 12 um lowered sf's duty 1.9 points and fs's 1.1: doc/failures.md F18)
XMb2n ck nb VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* ^ second stage NMOS: 3.2 um (was 4, P/N 2.4 in the first cut): with the extracted ring the duty sat high at every corner but sf (ss up to 53.08%); this NMOS moves all corners alike, about 1.1 points for 0.8 um (4.8 um raised ss to 54.26%; 3.2 um gave ss 49.23 to 51.93% and sf 47.51 to 50.65%: doc/failures.md F18)
.ends vco
