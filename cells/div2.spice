* div2: true-single-phase-clock (TSPC) divide-by-two, misty-lock divider.
* Ports: ck (clock in, positive-edge), en (high: running; low: standby hold), q (ck/2, buffered), VDD, VSS.
* A three-inversion positive-edge register (the thesis "Frequency generation for mm-Wave and satellite
* applications", P. Lucchi, section 3.2.2, figure 3.8) with its inverted output qb fed back to its input d:
*   stage 1 (ck low: samples d, inverted, onto g3): MP2 d, MP1 ck, MN1 d
*   stage 2 (ck low: precharges d3; ck high: evaluates g3): MP3 ck, MN3 g3, MN2 ck
*   stage 3 (ck high: inverts d3 onto qb; ck low: qb floats and holds): MP4 d3, MN4 d3, MN5 ck
*   output inverter qb -> q: q rises on every other rising edge of ck.
* Glitch (section 3.2.2): with d3 precharged and g3 high, at the ck rising edge qb starts to discharge
* through MN4-MN5 before d3 falls; the MN2-MN3 stack is made twice as strong as MN4-MN5 so d3 falls
* first. Used three times (prescaler at up to 1.1 GHz, aimed at >= 1.5 GHz at ss; twice for fcnt).
* Standby (en low, the PLL's enable, which also stops the ring with ck parked low): qb is the register's
*   only gate node left floating while ck is low (g3 follows qb through stage 1, d3 is precharged); left
*   alone it leaks to mid-rail at ff and stage 1 and the buffer conduct. MPH holds qb at VDD while en is
*   low: g3 = 0 (MN1), d3 = VDD (MP3), q = 0, so the next div2's ck and the first div23's fi park low as
*   well, and every gate node of the divider sits at a rail (no crowbar path). With ck low, MN5 is off, so
*   nothing fights MPH. With en high MPH is off: the cell divides as before, qb carries MPH's drain.
*   Leaving standby the register starts from qb = 1: q rises on the first ck rising edge.
.subckt div2 ck en q VDD VSS
* Widths: the first cut (PMOS 2 um, evaluate stack 2/2, buffer 2/1) divided up to 4.2 GHz at ss; it was
* narrowed by a quarter, and its buffer made stronger (see the design notes), for less load on ck.
* stage 1: two PMOS in series charge g3 within half a period
XMP2 s1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ d side of the series pair 1.5/1.5 um: g3 up well inside half a period at 1.5 GHz, ss
XMP1 g3 ck s1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ck side of the series pair, same width
XMN1 g3 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges g3 only after qb rose (d3 already low): minimum width
* stage 2: precharge and evaluate d3; pull-down twice MN4-MN5 (glitch rule of section 3.2.2)
XMP3 d3 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges d3 (about 4 fF) in the low half period
XMN3 d3 g3 s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack 1.5/1.5 um: twice MN4-MN5, so d3 falls before qb can glitch
XMN2 s2 ck VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ck foot of the evaluate stack, same width
* stage 3: output of the register, dynamic while ck is low
XMP4 qb d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ raises qb (feedback, buffer gate, route: about 9 fF) in one gate delay
XMN4 qb d3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of MN3 (glitch rule), still lowers qb well within the high half period
XMN5 s3 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ ck foot, same width as MN4
XMPH qb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standby hold: qb at VDD while en is low (ck parked low, MN5 off: no fight); minimum width, the least drain on qb
* output buffer: isolates qb from the load of q (next div2 ck, div23 fi, 10 fF route)
XMPB q qb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives pq: about 25 fF (div23 fi, next div2's ck, 10 fF route); strong so the next div2's state-dependent ck load moves q's edge little
XMNB q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS width for a mid-rail trip point
* wire loads (floorplan estimate: 1 fF a fanout; series-stack nodes 1 fF each)
Cw_s1 s1 VSS 1f $ MP2-MP1 shared diffusion
Cw_g3 g3 VSS 1f $ one fanout (MN3)
Cw_s2 s2 VSS 1f $ MN3-MN2 shared diffusion
Cw_d3 d3 VSS 2f $ fanout 1 (stage 3) plus the precharge drain's route
Cw_s3 s3 VSS 1f $ MN4-MN5 shared diffusion
Cw_qb qb VSS 4f $ fanout 2 (stage 1, buffer) plus the feedback route back to stage 1 (2 fF)
.ends div2
