* div23: 2/3 modulus divider cell with true-single-phase-clock registers
.subckt div23 fi mi p rst fo mo VDD VSS
* register A, stage 1: ga
XMPA1 na1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four PMOS in series, 1.5 um each: ga (about 5 fF) up within fi's low half
XMPA2 na2 p na1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with MPA3, same width as the series devices
XMPA3 na2 mo na1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with MPA2, same width
XMPRA nar rst na2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset cut, low in the stack so a release kicks no charge onto a; series width
XMPA4 ga fi nar VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device next to ga, series width
XMNA1 ga a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: ga falls only after a rose, and must not fall before da is down (hold)
XMNA2 ga p na3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: p AND mo pull-down has a whole fi period
XMNA3 na3 mo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, series with MNA2
XMNA9 ga rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: ga low, no evaluation; a static level: minimum
* register A, stage 2: da
XMPA5 da fi VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharges da (about 10 fF: stage 3 and the fo inverter) within fi's low half
XMNA4 da ga s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate: da down (fo up) in about one gate delay, before a can pull ga down
* register A, stage 3: a
XMPA6 a da VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ raises a (about 5 fF, feedback only); small on purpose: ga must fall after da
XMNA5 a fi na4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock device next to a: a is cut from na4 while fi is low (no charge sharing on the held node)
XMNA6 na4 da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lowers a within fi's high half; series with MNA5, same width
XMNA7 a rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset a = 0; da stays high in reset, so no fight: minimum
* fo inverter
XMPA7 fo da VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next cell's fi (about 12 fF of gates) + 10 fF route: its rising edge clocks it
XMNA8 fo da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS: mid-rail trip
* register B, stage 1: gb
XMPB1 nb1 mi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair (mi, a) in series with the fi device: 1 um, gb has a whole fi period
XMPB2 nb1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel with MPB1, same width
XMPRB nbr rst nb1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset cut below the (mi, a) pair, as MPRA; as wide as MPB3
XMPB3 gb fi nbr VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device next to gb, in series with every pull-up path: wider
XMNB1 gb mi nb2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair: small, gb must not fall before db is down (hold)
XMNB2 nb2 a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series with MNB1, same width
XMNB8 gb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: gb low, no evaluation; a static level: minimum
* register B, stage 2: db
XMPB4 db fi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges db (about 5 fF: stage 3 only) within fi's low half
XMNB3 db gb s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate: twice MNB4-MNB5 (glitch rule of section 3.2.2), db falls before bn sags
* shared evaluate foot
XMNF s2 fi VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ foot of MNA4 and MNB3: the sum of both widths
* register B, stage 3: bn
XMPB5 bn db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises bn (mo's falling edge, not timed): 1 um
XMNB4 bn fi nb3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of MNB3 (glitch rule); clock next to bn: no charge sharing while held
XMNB5 nb3 db VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ lowers bn (mo's rising edge = fdiv's, one gate after fi): series with MNB4, same width
XMNB6 bn rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset bn = 0 (b = 1); db stays high in reset, so no fight: minimum
* mo inverter
XMPB6 mo bn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first cell: mo is fdiv into the PFD + 10 fF route: sharp rising edge
XMNB7 mo bn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS: mid-rail trip
* no wire loads: the cell is drawn (layout/div23.tcl), and its capacitance-only extraction takes their place
.ends div23
