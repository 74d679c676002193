* refbuf: Schmitt reference input buffer
.subckt refbuf in out VDD VSS
* Schmitt stage
XMn1 x in VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min: the stack pulls as one min device
XMn2 s in x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to Mn1
XMnf VDD s x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of Mn1: rising trip near 0.6 VDD
XMp1 y in VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x Mn1 for hole mobility: symmetric trip
XMp2 s in y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to Mp1
XMpf VSS s y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of Mp1: mirror of Mnf, falling trip
* output inverter
XMno out s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 ps edges into about 30 fF
XMpo out s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x Mno: equal edges keep the duty
* wire loads
Cw_s s VSS 2f $ output inverter, both feedback gates
Cw_x x VSS 1f $ stack node
Cw_y y VSS 1f $ stack node
.ends refbuf
