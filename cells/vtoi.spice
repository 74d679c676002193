* vtoi: V-to-I bias of the ring, scaled k = 4
.subckt vtoi vctrl en nbias pbias VDD VSS
* signal branch
XMin pbias vctrl ns VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4 mult=4
* ^ lvt, wide and short: conducts from vctrl = 0.3 VDD, 1/gm small against R1
XR1 ns ne VSS sky130_fd_pr__res_high_po w=0.69 l=98 m=4 mult=4
* ^ 47 kOhm a unit, 11.8 kOhm in all: Kv/f about 0.3 /V
XMk pbias vctrl nk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* ^ knee: regular Vt, W/L 0.07, on from about 0.7 V
XR2 nk ne VSS sky130_fd_pr__res_high_po w=0.69 l=4 m=4 mult=4
* ^ 2.4 kOhm a unit: light degeneration of the knee
XMe1 ne en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* ^ enable switch: Ron under 1% of R1 or R2

* floor branch
XMfl pbias VDD nf VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* ^ gate at VDD; lvt: Vgs a small share of VDD
XRf nf nfe VSS sky130_fd_pr__res_high_po w=0.69 l=86 m=4 mult=4
* ^ 41 kOhm a unit: floor about 112 uA at tt, low enough for ff's band 15
XMe2 nfe en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* ^ enable switch: Ron small against Rf

* mirrors
XMPd pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* ^ PMOS diode: unit 1/44 of the ring's PMOS starving device, same L
XMPm nm pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* ^ 1:1 copy into the NMOS diode, as XMPd
XMsw nm en nbias VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
* ^ standby cut in the diode's gate connection: no DC current, so the copy is exact at every corner
* ^ 32 um as before: nbias follows a vctrl step with no overshoot into 2 pF at tt and at the slow NMOS, cold
XMNd nm nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.3 ad=0.5438 as=0.5438 pd=4.33 ps=4.33 m=4 mult=4
* ^ NMOS diode: unit 1/44 of the ring's NMOS starving device, same L

* enable
XMpu pbias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ off clamp only: minimum useful size
XMnc nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ off clamp, Vgs = VDD: the diode and the ring's NMOS off; the copy and the diode, both off, in series
XMip enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ en inverter, minimum logic size
XMin2 enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ en inverter, minimum logic size

* wire loads
Cw_nm nm VSS 2f
Cw_ns ns VSS 4f
Cw_ne ne VSS 4f
Cw_nk nk VSS 4f
Cw_nf nf VSS 4f
Cw_nfe nfe VSS 2f
Cw_enb enb VSS 1f
.ends vtoi
