* div2: true-single-phase-clock divide-by-two with a standby hold
.subckt div2 ck en q VDD VSS
* stage 1, g3 = NOT(qb) while ck is low
XMP2 s1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair 1.5/1.5 um: g3 up well inside half a period at 1.5 GHz, ss
XMP1 g3 ck s1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ck side of the series pair, same width
XMN1 g3 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges g3 only after qb rose (d3 already low): minimum width
* stage 2, precharge and evaluate d3
XMP3 d3 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges d3 (about 4 fF) in the low half period
XMN3 d3 g3 s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack 1.5/1.5 um: twice MN4-MN5, so d3 falls before qb can glitch
XMN2 s2 ck VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ck foot of the evaluate stack, same width
* stage 3, qb, held while ck is low
XMP4 qb d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ raises qb (feedback, buffer gate, route: about 9 fF) in one gate delay
XMN4 qb d3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of MN3 (glitch rule), still lowers qb well within the high half period
XMN5 s3 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ ck foot, same width as MN4
* standby hold
XMPH qb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ qb at VDD with en low; minimum, the least drain on qb
* output buffer
XMPB q qb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 25 fF (div23 fi, next div2's ck, route); strong, so that load moves q's edge little
XMNB q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS width for a mid-rail trip point
* no wire loads: the cell is drawn (layout/div2.tcl), and its capacitance-only extraction takes their place
.ends div2
