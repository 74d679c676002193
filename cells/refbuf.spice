* refbuf: reference input buffer of misty-lock. A Schmitt inverter (hysteresis against the slow,
* noisy 200 ps edges of a 50 ohm source) followed by one inverter, so out follows in (non-inverting).
* Ports: in (reference from the 50 ohm pin), out (to the pfd's ref input and the logic, about
* 10 fF of wire at the level above), VDD, VSS.
* Hysteresis: the feedback devices Mnf/Mpf lift the rising trip point and lower the falling one
* (pfd_dev at tt: 1.11 V rising, 0.66 V falling, 0.45 V wide; the plan (architecture), Blocks, refbuf).
.subckt refbuf in out VDD VSS
* --- Schmitt stage: s = not in, with hysteresis ---
XMn1 x in VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lower of the NMOS stack: 2x min so the stack pulls s down as fast as one min device
XMn2 s in x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ upper of the NMOS stack, equal to Mn1
XMnf VDD s x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback: half of Mn1, lifts the rising trip to about 0.6 VDD
XMp1 y in VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ upper of the PMOS stack: 2x Mn1 for the hole mobility, symmetric trip
XMp2 s in y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ lower of the PMOS stack, equal to Mp1
XMpf VSS s y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback: half of Mp1, mirror of Mnf for the falling trip
* --- output inverter: out = not s ---
XMno out s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 30 fF (10 fF wire + pfd ref input + a logic gate) with 40 ps edges
XMpo out s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Mno for equal rise and fall, so the duty is kept
* --- wire loads (floorplan: a 10 x 6 um cell, local routes) ---
Cw_s s VSS 2f $ fanout 2 (output inverter, both feedback gates on one route)
Cw_x x VSS 1f $ stack node, one local route
Cw_y y VSS 1f $ stack node, one local route
.ends refbuf
