* div23: modular 2/3 divider cell (Vaucher), static CMOS, misty-lock divider.
* Ports: fi (input clock), mi (modulus in, from the next cell), p (programming bit), rst (high: reset),
*        fo (divided clock to the next cell), mo (modulus out, to the previous cell), VDD, VSS.
* Two positive-edge flip-flops on fi (master-slave, transmission gates, clocked feedback, static):
*   A holds fo:  a+ = NOT(a OR (p AND b))   (toggles: fi/2; held low one more fi cycle when p AND b: fi/3)
*   B holds mo:  b+ = mi AND a              (samples mi at the fi edge where fo falls, the middle of mi's
*                                            window, one fi period after mi moved: b is high one fi period)
* So mo is high for one fi period once per chain cycle, and the cell swallows one fi cycle then if p = 1:
* a chain of n cells divides by 2^n + sum(p_i 2^i), as in the 2/3 chain of "A 17.5-to-20.94GHz and
* 35-to-41.88GHz PLL in 65nm CMOS for Wireless HD Applications" (ISSCC 2010, paper 13.5).
* Reset: rst high forces a = 0 and b = 1 in every cell: the chain's state just after an output edge
* (fdiv = the first cell's mo is high while rst is high). After rst falls, mo of the first cell falls on
* the first fi rising edge and rises again on the M-th, as in every later cycle (M = 9, 10, 11): released
* on a reference edge, the divider's first rising edge lands one reference period later, give or take
* the prescaler's phase (one ck period), which rst does not set.
* Devices: NMOS 0.5 um and PMOS 0.75 um unless said (the first cell runs at 0.55 GHz: fi to mo through
* both inverters, the flip-flop and the buffer takes 0.68 ns at ss (benches/div_dev.sp) against the
* 1.8 ns period; small devices save power).
.subckt div23 fi mi p rst fo mo VDD VSS
* ---- clock and reset buffers, shared by both flip-flops
XMPC1 ckb fi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fi inverter: 8 TG gates plus route, about 8 fF
XMNC1 ckb fi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS: mid-rail trip
XMPC2 ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true-phase clock for the TGs, same load as ckb
XMNC2 ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS: mid-rail trip
XMPR rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ static reset level, speed irrelevant
XMNR rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static reset level, speed irrelevant
* ---- next-state logic of A: da = AOI21(p, b, a) = NOT((p AND b) OR a)
XMPA1 na1 p VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two PMOS in series: twice the unit width
XMPA2 na1 b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with MPA1, same width
XMPA3 da a na1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series with the pair: twice the unit width
XMNA1 da p na2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two NMOS in series: twice the unit width
XMNA2 na2 b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with MNA1, same width
XMNA3 da a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single NMOS: unit width
* ---- next-state logic of B: db = mi AND a (NAND2 then inverter)
XMPB1 nb mi VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NAND pull-up: unit width (parallel)
XMPB2 nb a VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NAND pull-up: unit width (parallel)
XMNB1 nb mi nb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two NMOS in series: twice the unit width
XMNB2 nb1 a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with MNB1, same width
XMPB3 db nb VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ inverter to the AND: unit width
XMNB3 db nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter to the AND: unit width
* ---- flip-flop A (da -> a), master transparent while fi is low, slave while fi is high
XMA1N da ckb ma VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input TG, on with fi low: unit
XMA1P da ckd ma VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ master input TG, PMOS half
XMA2P mab ma VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ master NAND(ma, rstb): unit pull-up
XMA3P mab rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ reset pull-up: mab = 1 (stores 0)
XMA2N mab ma ma1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series pair: twice the unit width
XMA3N ma1 rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series pair, same width
XMA4P maf mab VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ master feedback inverter: minimum-ish, holds only
XMA4N maf mab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback inverter: minimum width
XMA5N maf ckd ma VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, on with fi high: minimum
XMA5P maf ckb ma VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, PMOS side: minimum
XMA6N mab ckd sa VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input TG, on with fi high: unit
XMA6P mab ckb sa VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slave input TG, PMOS half
XMA7P a1 sa VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slave NOR(sa, rst): series PMOS twice the unit
XMA8P a rst a1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pair, same width
XMA7N a sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down: unit
XMA8N a rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset pull-down: a = 0
XMA9P saf a VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slave feedback inverter: holds only
XMA9N saf a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback inverter: minimum width
XMA10N saf ckb sa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, on with fi low: minimum
XMA10P saf ckd sa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, PMOS side: minimum
* ---- flip-flop B (db -> b), the same circuit but set by rst (master NOR with rst, slave NAND with rstb)
XMB1N db ckb mb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input TG, on with fi low: unit
XMB1P db ckd mb VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ master input TG, PMOS half
XMB2P mb2 mb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ master NOR(mb, rst): series PMOS twice the unit
XMB3P mbb rst mb2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pair, same width
XMB2N mbb mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down: unit
XMB3N mbb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ set pull-down: mbb = 0 (stores 1)
XMB4P mbf mbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ master feedback inverter: holds only
XMB4N mbf mbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback inverter: minimum width
XMB5N mbf ckd mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, on with fi high: minimum
XMB5P mbf ckb mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, PMOS side: minimum
XMB6N mbb ckd sb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input TG, on with fi high: unit
XMB6P mbb ckb sb VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slave input TG, PMOS half
XMB7P b sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slave NAND(sb, rstb): unit pull-up
XMB8P b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ set pull-up: b = 1
XMB7N b sb b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series pair: twice the unit width
XMB8N b1 rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND series pair, same width
XMB9P sbf b VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ slave feedback inverter: holds only
XMB9N sbf b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback inverter: minimum width
XMB10N sbf ckb sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, on with fi low: minimum
XMB10P sbf ckd sb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG, PMOS side: minimum
* ---- output buffers: two inversions each, so the 10 fF route and the next cell do not load a and b
XMPF1 fon a VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ first inversion: unit, light load on a
XMNF1 fon a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first inversion: unit
XMPF2 fo fon VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next cell's fi inverter + 10 fF route
XMNF2 fo fon VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS: mid-rail trip
XMPM1 mon b VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ first inversion: unit, light load on b
XMNM1 mon b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first inversion: unit
XMPM2 mo mon VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first cell: mo is fdiv into the PFD + 10 fF route: sharp rising edge
XMNM2 mo mon VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS: mid-rail trip
* ---- wire loads (floorplan estimate: 1 fF a fanout, a gate input or a TG it feeds; stack nodes 1 fF)
Cw_ckb ckb VSS 9f $ fanout 9: eight TG gates and the ckd inverter
Cw_ckd ckd VSS 8f $ fanout 8: eight TG gates
Cw_rstb rstb VSS 2f $ fanout 2: the master NAND of A, the slave NAND of B
Cw_na1 na1 VSS 1f $ AOI pull-up internal node
Cw_na2 na2 VSS 1f $ AOI stack node
Cw_da da VSS 1f $ fanout 1: master TG of A
Cw_nb nb VSS 1f $ fanout 1: inverter
Cw_nb1 nb1 VSS 1f $ NAND stack node
Cw_db db VSS 1f $ fanout 1: master TG of B
Cw_ma ma VSS 2f $ fanout 2: NAND, feedback TG
Cw_ma1 ma1 VSS 1f $ NAND stack node
Cw_mab mab VSS 2f $ fanout 2: feedback inverter, slave TG
Cw_maf maf VSS 1f $ fanout 1: feedback TG
Cw_sa sa VSS 2f $ fanout 2: NOR, feedback TG
Cw_a1 a1 VSS 1f $ NOR stack node
Cw_a a VSS 4f $ fanout 4: AOI, NAND, feedback inverter, buffer
Cw_saf saf VSS 1f $ fanout 1: feedback TG
Cw_mb mb VSS 2f $ fanout 2: NAND, feedback TG
Cw_mb2 mb2 VSS 1f $ NOR stack node
Cw_mbb mbb VSS 2f $ fanout 2: feedback inverter, slave TG
Cw_mbf mbf VSS 1f $ fanout 1: feedback TG
Cw_sb sb VSS 2f $ fanout 2: NOR, feedback TG
Cw_b1 b1 VSS 1f $ NAND stack node
Cw_b b VSS 3f $ fanout 3: AOI, feedback inverter, buffer
Cw_sbf sbf VSS 1f $ fanout 1: feedback TG
Cw_fon fon VSS 1f $ fanout 1: output inverter
Cw_mon mon VSS 1f $ fanout 1: output inverter
.ends div23
