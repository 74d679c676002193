* div23: modular 2/3 divider cell (Vaucher), true-single-phase-clock (TSPC) registers, misty-lock divider.
* Ports: fi (input clock), mi (modulus in, from the next cell), p (programming bit), rst (high: reset),
*        fo (divided clock to the next cell), mo (modulus out, to the previous cell), VDD, VSS.
* Function (the same state machine as the static cell it replaces; a = fo's state, b = mo):
*   a+ = NOT(a OR (p AND b))   (toggles: fi/2; held low one more fi cycle when p AND b: fi/3)
*   b+ = mi AND a              (samples mi at the fi edge where a falls, the middle of mi's window, one fi
*                               period after mi moved: b is high one fi period)
* A chain of n cells divides by 2^n + sum(p_i 2^i), as in the 2/3 chain of "A 17.5-to-20.94GHz and
* 35-to-41.88GHz PLL in 65nm CMOS for Wireless HD Applications" (ISSCC 2010, paper 13.5).
* Two positive-edge TSPC registers, three stages each, after the thesis "Frequency generation for mm-Wave
* and satellite applications" (P. Lucchi), section 3.2.2, figure 3.8, with the next-state logic merged into
* their first stage:
*   A: stage 1 (fi low) ga = NOT(a OR (p AND mo)); stage 2 precharges da (fi low), evaluates ga (fi high):
*      da = NOT(a+); stage 3 a = NOT(da) while fi is high, held (floating) while fi is low.
*   B: stage 1 (fi low) gb = NOT(mi AND a); stage 2 db; stage 3 bn = NOT(b+), held while fi is low.
*   mo = NOT(bn), a static inverter (mo also feeds A's stage 1 as b).
*   fo = NOT(da), a static inverter: fo is high while fi is high in the fi period where a = 1, a pulse as
*   wide as fi's high half that rises with a. Only fo's rising edge clocks the next cell, so the chain
*   counts as with a full-duty fo; the next cell's high phase (evaluation) is fi's width, and its low
*   phase, where its register outputs float, is the rest of its period.
* The two evaluate stacks share their fi foot (MNF): a d3 node whose g3 is low is cut off from it, and g3
*   cannot rise while fi is high (its pull-up is clocked).
* Glitch (section 3.2.2): only B can glitch (bn held high, gb high, db precharged: bn discharges through
*   stage 3 until db falls); its evaluate stack is twice its stage-3 stack. A cannot: with a = 1, ga is low.
* Reset: rst high (asynchronous) forces a = 0 (MNA7) and bn = 0, b = 1 (MNB6): the chain's state just
*   after an output edge (fdiv = the first cell's mo is high while rst is high); the later cells' fi stops
*   with a = 0, so their outputs are set directly. rst also pulls ga and gb low and cuts both stage-1
*   pull-ups (MNA9, MNB8, MPRA, MPRB), so no evaluation happens while rst is high: in the first cell, whose fi
*   (the prescaler's pq) runs on, da and db stay precharged and stage 3 holds a = 0, bn = 0 with the reset
*   devices (no fight), and a release while fi is high changes nothing until the next rising edge (stage 1
*   cannot raise ga or gb while fi is high). So after rst falls, mo of the first cell falls on the first
*   fi rising edge after the release and rises again on the M-th, as in every later cycle (M = 9, 10, 11).
*   A release within a few tens of ps before a fi rising edge leaves ga or gb part-way up at that edge.
* 33 MOSFETs (the static cell: 66). Devices at the kit's 0.15 um length; sizes below.
.subckt div23 fi mi p rst fo mo VDD VSS
* ---- register A, stage 1: ga = NOT(a OR (p AND mo) OR rst) while fi is low; pull-up cut while fi is high
XMPA1 na1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four PMOS in series (a, p|mo, MPRA, fi): 1.5 um each, ga (about 5 fF) has fi's low half
XMPA2 na2 p na1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with MPA3, same width as the series devices
XMPA3 na2 mo na1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with MPA2, same width
XMPRA nar rst na2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset cut, low in the stack: na1, na2 stay at VDD in reset, so a release kicks no charge onto a through MPA1; same width as the series devices
XMPA4 ga fi nar VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device next to ga: ga is cut from the stack's inner nodes while fi is high
XMNA1 ga a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: ga falls only after a rose, and must not fall before da is down (hold)
XMNA2 ga p na3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: p AND mo pull-down has a whole fi period
XMNA3 na3 mo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, series with MNA2
XMNA9 ga rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: ga low, no evaluation; a static level: minimum
* ---- register A, stage 2: precharge da while fi is low, evaluate ga while fi is high
XMPA5 da fi VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharges da (about 10 fF: stage 3 and the fo inverter) within fi's low half
XMNA4 da ga s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate: da down (fo up) in about one gate delay, before a can pull ga down
* ---- register A, stage 3: a = NOT(da) while fi is high; floats (holds) while fi is low
XMPA6 a da VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ raises a (about 5 fF, feedback only); small on purpose: ga must fall after da
XMNA5 a fi na4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock device next to a: a is cut from na4 while fi is low (no charge sharing on the held node)
XMNA6 na4 da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lowers a within fi's high half; series with MNA5, same width
XMNA7 a rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset a = 0; da stays high in reset, so no fight: minimum
* ---- fo: static inverter on da (fo = a AND fi)
XMPA7 fo da VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next cell's fi (about 12 fF of gates) + 10 fF route: its rising edge clocks it
XMNA8 fo da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS: mid-rail trip
* ---- register B, stage 1: gb = NOT((mi AND a) OR rst) while fi is low
XMPB1 nb1 mi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair (mi, a) in series with the fi device: 1 um, gb has a whole fi period
XMPB2 nb1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel with MPB1, same width
XMPRB nbr rst nb1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset cut below the (mi, a) pair, for the same reason as MPRA; as wide as MPB3
XMPB3 gb fi nbr VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device next to gb, in series with every pull-up path: wider
XMNB1 gb mi nb2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair: small, gb must not fall before db is down (hold)
XMNB2 nb2 a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series with MNB1, same width
XMNB8 gb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: gb low, no evaluation; a static level: minimum
* ---- register B, stage 2
XMPB4 db fi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges db (about 5 fF: stage 3 only) within fi's low half
XMNB3 db gb s2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate: twice MNB4-MNB5 (glitch rule of section 3.2.2), db falls before bn sags
* ---- shared foot of both evaluate stacks
XMNF s2 fi VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ foot of MNA4 and MNB3: the sum of both widths, so each stack is 1.5/3 um when both evaluate
* ---- register B, stage 3: bn = NOT(db) while fi is high; holds while fi is low
XMPB5 bn db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises bn (mo's falling edge, not timed): 1 um
XMNB4 bn fi nb3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of MNB3 (glitch rule); clock next to bn: no charge sharing while held
XMNB5 nb3 db VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ lowers bn (mo's rising edge = fdiv's, one gate after fi): series with MNB4, same width
XMNB6 bn rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset bn = 0 (b = 1); db stays high in reset, so no fight: minimum
* ---- mo: static inverter on bn
XMPB6 mo bn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first cell: mo is fdiv into the PFD + 10 fF route: sharp rising edge
XMNB7 mo bn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS: mid-rail trip
* ---- wire loads (floorplan estimate: 1 fF a fanout, a gate input or a stack it feeds; stack nodes 1 fF)
Cw_na1 na1 VSS 1f $ stage-1 stack node of A
Cw_na2 na2 VSS 1f $ stage-1 stack node of A
Cw_na3 na3 VSS 1f $ pull-down stack node of A
Cw_ga ga VSS 1f $ fanout 1: MNA4
Cw_da da VSS 2f $ fanout 2: stage 3 of A, the fo inverter
Cw_a a VSS 2f $ fanout 2: stage 1 of A, stage 1 of B
Cw_na4 na4 VSS 1f $ stage-3 stack node of A
Cw_nb1 nb1 VSS 1f $ stage-1 stack node of B
Cw_nb2 nb2 VSS 1f $ pull-down stack node of B
Cw_gb gb VSS 1f $ fanout 1: MNB3
Cw_db db VSS 1f $ fanout 1: stage 3 of B
Cw_bn bn VSS 1f $ fanout 1: the mo inverter
Cw_nb3 nb3 VSS 1f $ stage-3 stack node of B
Cw_s2 s2 VSS 2f $ shared foot: route between the two evaluate stacks
Cw_nar nar VSS 1f $ stage-1 stack node of A (reset cut)
Cw_nbr nbr VSS 1f $ stage-1 stack node of B (reset cut)
.ends div23
