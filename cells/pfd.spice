* pfd: tri-state phase-frequency detector with lock window and late guard
.subckt pfd ref fdiv rst arm clr up upb dn dnb win late VDD VSS

* static reset flop
.subckt pfd_dffr d ck r rb q qb c VDD VSS
XMckp ckb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock inverter, min logic P (2x N for mobility)
XMckn ckb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N; four TG gates load ckb
XMt1n a ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG (on, ck low), min: drives one NAND gate
XMt1p a ck d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG P half, min width
XMbpa b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, min logic P
XMbpr b rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up on reset, min logic P
XMbna b a m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack, 2x min so the stack equals one min N
XMbnr m1 rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack, 2x min
XMfap fa b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, weak: only holds a through TG2 while ck is high
XMfan fa b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, min N
XMt2n a ck fa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper TG (on, ck high), min
XMt2p a ckb fa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper TG P half, min
XMt3n c ck b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master-to-slave TG (on, ck high), min: drives one NOR gate
XMt3p c ckb b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master-to-slave TG P half, min
XMqpc m2 c VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR P stack, 2x min logic P: q rises as fast as from an inverter
XMqpr q r m2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR P stack, 2x min logic P
XMqnc q c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down, min
XMqnr q r VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down on reset, 2x min: the reset edge sets the pulse end
XMqbp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper and qb output, min logic P
XMqbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, min N
XMt4n c ckb qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG (on, ck low), min
XMt4p c ck qb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG P half, min
Cw_ckb ckb VSS 4f $ fanout 4 TG gates
Cw_a a VSS 1f $ fanout 1 (NAND)
Cw_m1 m1 VSS 1f $ stack node
Cw_b b VSS 2f $ fanout 2 (keeper inverter, TG3)
Cw_fa fa VSS 1f $ fanout 1 (TG2)
Cw_c c VSS 1f $ fanout 1 (NOR)
Cw_m2 m2 VSS 1f $ stack node
.ends pfd_dffr

* rst complement
XMrsp rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic P; rst is a slow logic level
XMrsn rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N

* phase flops
XFu VDD ref rr rrb qu qub cu VDD VSS pfd_dffr
XFd VDD fdiv rr rrb qd qdb cd VDD VSS pfd_dffr

* reset path
XMnqpu nq qu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, min logic P (nq rises at the end of the reset: not critical)
XMnqpd nq qd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, min logic P
XMnqnu nq qu m3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND stack 3x min: reset delay with nq's guard load
XMnqnd m3 qd VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND stack 3x min
XMe1p ne1 nq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset delay, first inverter, min logic P: the pump pulses last about 300 ps at tt, long enough for its current to settle
XMe1n ne1 nq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N
XMe2p nqd ne1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset delay, second inverter; L 2x min for about 60 ps more
XMe2n nqd ne1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2x min
XMrrp1 rr nqd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ reset NAND pull-up, the reset edge: 2x logic P for two NORs and rrb
XMrrp2 rr rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up from rst, a slow level: min logic P
XMrrn1 rr nqd m4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack 2x min (rr falls when the flops are already low)
XMrrn2 m4 rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack 2x min
XMrbp rrb rr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ rrb for the master NANDs: 2x, masters reset inside the rr pulse
XMrbn rrb rr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min N, pairs with Mrbp
XMbalp qbal qu VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load on qu against the guard NAND3 on qd, sized with the pump: the charge's zero within -16 to +16 ps at the five corners
XMbaln qbal qu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N

* up/upb drivers
XMu1p u1 qu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre-driver, min logic P
XMu1n u1 qu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pre-driver, min N
XMutn u2 VDD qu VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on TG: matches the pre-driver's delay in the complement path
XMutp u2 VSS qu VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on TG P half, as the pre-driver P
XMuop up u1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output driver for about 20 fF with 40 ps edges
XMuon up u1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output driver N, half the P
XMubp upb u2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement driver, equal to the true one
XMubn upb u2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement driver N
XMuxp1 up upb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair, L 2x min: aligns the crossing
XMuxn1 up upb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair N
XMuxp2 upb up VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair P
XMuxn2 upb up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair N

* dn/dnb drivers
XMv1p v1 qd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre-driver, min logic P
XMv1n v1 qd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pre-driver, min N
XMvtn v2 VDD qd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on TG, matches the pre-driver's delay
XMvtp v2 VSS qd VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on TG P half
XMdop dn v1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output driver for about 20 fF
XMdon dn v1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output driver N
XMdbp dnb v2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement driver
XMdbn dnb v2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement driver N
XMdxp1 dn dnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
XMdxn1 dn dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
XMdxp2 dnb dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
XMdxn2 dnb dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair

* delay line drivers
XMrip ri ref VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the 300 ps RC line: 2x so the line, not the gate, sets the delay
XMrin ri ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min N
XMfip fi fdiv VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the 300 ps line: equal to Mrip so both 300 ps lines match
XMfin fi fdiv VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min N
XMgip gi fdiv VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ own driver of the guard line: fi loaded as ri
XMgin gi fdiv VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min N

* ref delayed 300 ps
XRwr ri rw1 VSS sky130_fd_pr__res_high_po w=0.35 l=32 $ about 30 kOhm: with Cwr, 0.69 RC about 270 ps; window edge near 300 ps at tt
XCwr rw1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ minimum MIM, 9 fF
XMrdp rd rw1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ receiver of the RC edge and clock driver of the window flop, min logic P
XMrdn rd rw1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N
* fdiv delayed 300 ps
XRwf fi fw1 VSS sky130_fd_pr__res_high_po w=0.35 l=32 $ equal to Rwr: both window sides match
XCwf fw1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ equal to Cwr
XMfdp fd fw1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ receiver and clock driver of the window flop, min logic P
XMfdn fd fw1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N

* window flops, win
XFwa fdiv rd VSS VDD wa wab cwa VDD VSS pfd_dffr
XFwb ref fd VSS VDD wb wbb cwb VDD VSS pfd_dffr
XMwnpa wn wa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, min logic P
XMwnpb wn wb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up, min logic P
XMwnna wn wa m5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack 2x min
XMwnnb m5 wb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND stack 2x min
XMwip win wn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ win driver: a slow level into a synchroniser, min logic P is enough
XMwin win wn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N

* guard clock delay line
XRl1 gi fl1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.6 $ about 6 kOhm into 60 fF of MOS gate: guard clock 1.25 ns at ss, within the 2 ns stop
XCl1n VSS fl1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor to VSS, about 30 fF: thin oxide, a few % over corners
XCl1p VDD fl1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor to VDD, about 30 fF: upper half of the swing
XMfl2p fl2 fl1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the second RC stage: 2x so the gate adds little
XMfl2n fl2 fl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min N
XRl2 fl2 fl3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.6 $ equal to Rl1: a skewed trip point cancels
XCl2n VSS fl3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XCl1n
XCl2p VDD fl3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XCl1p
XMfl4p fl4 fl3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ receiver, min logic P
XMfl4n fl4 fl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ receiver, min N
XMflp fl fl4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock driver of the late flop, min logic P
XMfln fl fl4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N

* late guard
XMgp1 gx arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 P on arm, a slow level: min logic P
XMgp2 gx qd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 P on qd, min logic P (load balanced by Mbalp on qu)
XMgp3 gx nq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 P on nq, the critical edge: min logic P
XMgn1 gx qd m7 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND3 N stack, 3x min for the three-stack
XMgn2 m7 nq m9 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND3 N stack
XMgn3 m9 arm VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND3 N stack, arm (a level) at the rail end
XMlp1 ld gx VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 P, min logic P (ld rises early in the DN pulse: not critical)
XMlp2 ld lqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 P on lqb: holds ld high once late is set
XMln1 ld gx m6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 N stack, 2x min; gx at the output end so ld falls as soon as gx rises
XMln2 m6 lqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 N stack, lqb (a level) at the rail end
XMclp clrb clr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clr complement, min logic P
XMcln clrb clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min N
XFl ld fl clr clrb lq lqb lc VDD VSS pfd_dffr
XMlop late lc VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ late from the slave node, about 20 fF: 2x logic P
XMlon late lqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min N

* wire loads
Cw_rstb rstb VSS 1f $ fanout 1
Cw_qu qu VSS 5f $ fanout 4 (reset NAND, pre-driver, TG, balance load) + keeper
Cw_qub qub VSS 1f $ flop keeper only
Cw_qd qd VSS 5f $ fanout 4 (reset NAND, pre-driver, TG, AOI) + keeper
Cw_qdb qdb VSS 1f $ flop keeper only
Cw_nq nq VSS 2f $ fanout 2 (delay inverter, guard NAND3)
Cw_ne1 ne1 VSS 1f $ fanout 1
Cw_nqd nqd VSS 2f $ fanout 2 (reset NAND)
Cw_m3 m3 VSS 1f $ stack node
Cw_qbal qbal VSS 1f $ dummy output, local stub
Cw_rr rr VSS 4f $ fanout 3 (two flops' NOR, rrb inverter), across the cell
Cw_m4 m4 VSS 1f $ stack node
Cw_rrb rrb VSS 2f $ fanout 2 (two flops' NAND)
Cw_u1 u1 VSS 1f $ fanout 1
Cw_u2 u2 VSS 1f $ fanout 1
Cw_v1 v1 VSS 1f $ fanout 1
Cw_v2 v2 VSS 1f $ fanout 1
Cw_ri ri VSS 1f $ route to Rwr
Cw_fi fi VSS 1f $ route to Rwf
Cw_gi gi VSS 1f $ route to Rl1
Cw_rw1 rw1 VSS 1f $ fanout 1
Cw_rd rd VSS 2f $ flop clock (inverter + TG gates)
Cw_fw1 fw1 VSS 1f $ fanout 1
Cw_fd fd VSS 2f $ flop clock
Cw_wa wa VSS 1f $ fanout 1
Cw_wab wab VSS 1f $ keeper only
Cw_wb wb VSS 1f $ fanout 1
Cw_wbb wbb VSS 1f $ keeper only
Cw_wn wn VSS 1f $ fanout 1
Cw_m5 m5 VSS 1f $ stack node
Cw_fl1 fl1 VSS 1f $ fanout 1
Cw_fl2 fl2 VSS 1f $ route to Rl2
Cw_fl3 fl3 VSS 1f $ fanout 1
Cw_fl4 fl4 VSS 1f $ fanout 1
Cw_fl fl VSS 2f $ flop clock
Cw_m6 m6 VSS 1f $ stack node
Cw_m7 m7 VSS 1f $ stack node
Cw_m9 m9 VSS 1f $ stack node
Cw_gx gx VSS 1f $ fanout 1
Cw_ld ld VSS 1f $ fanout 1
Cw_clrb clrb VSS 1f $ fanout 1
Cw_lq lq VSS 2f $ fanout 1 (AOI) + keeper
Cw_lqb lqb VSS 2f $ keeper TG, late driver, guard NAND2
Cw_lc lc VSS 1f $ fanout 1 (late driver)
Cw_cu cu VSS 0.5f $ slave node stub, unused here
Cw_cd cd VSS 0.5f $ slave node stub, unused here
Cw_cwa cwa VSS 0.5f $ slave node stub, unused here
Cw_cwb cwb VSS 0.5f $ slave node stub, unused here
.ends pfd
