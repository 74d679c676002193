* cp: cascoded current-steering charge pump
.subckt cp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD VSS

* reference mirror
XNDr nr iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ 10 units, W/L 1/2 at 2 uA (Vov about 0.18 V); L 2 for matching
XNCr iref iref nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ lvt, W/L 8: Vgs 0.2 V under the mirror's (self-biased cascode)
* PMOS-side reference
XN2m n2 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ copy of the reference unit: 20 uA for the PMOS reference
XN2c pref iref n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ its cascode, as the reference cascode
XPDs prs VSS vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ always-on copy of the bit switches: the same source drop as the outputs
XPDr pr pref prs VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 $ 10 units, lvt for headroom at 1.71 V; W/L 1.5 at 2 uA; L 2 for matching
XPCr pref pref pr VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10 $ W/L 16: about 0.25 V left on the mirror; L 1 for output resistance

* standby headers
XKn slp iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two reference units: 4 uA while iref flows, off at iref = 0
XKp slp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA at every corner, so XKn wins by 4x or more while running
XKi1n slpb slp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer, min N; L 0.5 against off leakage (slp is a slow level)
XKi1p slpb slp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip
XKi2n sleep slpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the headers' gates (about 1.5 pF: a slow level, so 2x min is enough)
XKi2p sleep slpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the NMOS
XHs vu sleep VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=18 $ PMOS units' header, standard Vt, L 0.5: W 180 um, about 3 mV at 180 uA
XHb vb sleep VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 $ the buffer's own header, L 0.5, W 120 um: units' source undisturbed

* code inverters
XIc0n c0b code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, min W; L 0.5 against off leakage
XIc0p c0b code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5 against off leakage
XIc1n c1b code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, min W; L 0.5 against off leakage
XIc1p c1b code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5 against off leakage
XIc2n c2b code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, min W; L 0.5 against off leakage
XIc2p c2b code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5 against off leakage
XIc3n c3b code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, min W; L 0.5 against off leakage
XIc3p c3b code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5 against off leakage
XIc4n c4b code4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, min W; L 0.5 against off leakage
XIc4p c4b code4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5 against off leakage
XIc5n c5b code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, min W; L 0.5 against off leakage
XIc5p c5b code5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5 against off leakage
* bit gate lines
XGn0a gn0 code0 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass iref to bit 0's line: gate-only load, minimum
XGn0b gn0 c0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold bit 0's line at VSS when off, minimum
XGp0a gp0 c0b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass pref to bit 0's PMOS line, minimum
XGp0c gp0 code0 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half of the gate: passes pref down to 0.78 V (sf); minimum, gates only
XGp0b gp0 code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold bit 0's PMOS line at VDD when off, minimum
XGn1a gn1 code1 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn1b gn1 c1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp1a gp1 c1b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp1c gp1 code1 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp1b gp1 code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn2a gn2 code2 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn2b gn2 c2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp2a gp2 c2b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp2c gp2 code2 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp2b gp2 code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn3a gn3 code3 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn3b gn3 c3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp3a gp3 c3b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp3c gp3 code3 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp3b gp3 code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn4a gn4 code4 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn4b gn4 c4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp4a gp4 c4b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp4c gp4 code4 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp4b gp4 code4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn5a gn5 code5 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGn5b gn5 c5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp5a gp5 c5b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp5c gp5 code5 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XGp5b gp5 code5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* DN units into sd
XDm0 dm0 gn0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ bit 0: 1 unit (2 uA), same unit as the reference
XDc0 sd gn0 dm0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ its cascode, same as the reference cascode
XDm1 dm1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ bit 1: 2 units
XDc1 sd gn1 dm1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ bit 1 cascodes
XDm2 dm2 gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ bit 2: 4 units
XDc2 sd gn2 dm2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ bit 2 cascodes
XDm3 dm3 gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ bit 3: 8 units
XDc3 sd gn3 dm3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ bit 3 cascodes
XDm4 dm4 gn4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ bit 4: 16 units
XDc4 sd gn4 dm4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ bit 4 cascodes
XDm5 dm5 gn5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ bit 5: 32 units
XDc5 sd gn5 dm5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 $ bit 5 cascodes

* UP units out of su
XUs0 us0 c0b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ bit 0 supply switch, W/L 2/0.5 a unit: standard Vt, L 0.5, blocks the off units' leakage
XUm0 um0 gp0 us0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ bit 0: 1 PMOS unit, same as the PMOS reference unit
XUc0 su gp0 um0 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ its cascode, same as the PMOS reference cascode
XUs1 us1 c1b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ bit 1 supply switch, as bit 0
XUm1 um1 gp1 us1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ bit 1: 2 units
XUc1 su gp1 um1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ bit 1 cascodes
XUs2 us2 c2b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ bit 2 supply switch, as bit 0
XUm2 um2 gp2 us2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ bit 2: 4 units
XUc2 su gp2 um2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ bit 2 cascodes
XUs3 us3 c3b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ bit 3 supply switch, as bit 0
XUm3 um3 gp3 us3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 $ bit 3: 8 units
XUc3 su gp3 um3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 $ bit 3 cascodes
XUs4 us4 c4b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ bit 4 supply switch, as bit 0
XUm4 um4 gp4 us4 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 $ bit 4: 16 units
XUc4 su gp4 um4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16 $ bit 4 cascodes
XUs5 us5 c5b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 $ bit 5 supply switch, as bit 0
XUm5 um5 gp5 us5 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 $ bit 5: 32 units
XUc5 su gp5 um5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=32 $ bit 5 cascodes

* pump enable
XEn1 ph hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR(hold, late) parallel NMOS, 4x min: fast stop on late
XEn2 ph late VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR(hold, late) parallel NMOS, as XEn1: late to ph is the first gate of the stop path
XEp1 eh hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR series PMOS: 2 x 2 x min so the stack is as strong as one 0.84 um PMOS
XEp2 ph late eh VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR series PMOS, as XEp1
XEin pb ph VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pb = hold or late; drives two NOR gates (8 um of gate): 4x min so pb rises fast on a stop
XEip pb ph VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x the NMOS for a mid-rail trip; pb rising turns the output switches off (the stop path)
* up dump drive, NOR(upb, pb)
XAu1 upe upb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down; 2x min: drives a 4 um switch gate in about 50 ps
XAu2 upe pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down, as XAu1
XAu3 au upb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS on upb, a quarter of XAu4: the up dump switch turns off after the out switch is on (no break that lifts su), at fs too
XAu4 upe pb au VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ NOR series PMOS on pb: 2 x 2 x the NMOS
* up output drive, NAND(up, ph)
XBu1 bu up VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND series NMOS: 2x the NOR's pull-down, same strength as one 0.84 um device
XBu2 upbe ph bu VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND series NMOS, as XBu1
XBu3 upbe up VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND parallel PMOS: 2x the NMOS strength of one pull-down
XBu4 upbe ph VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND parallel PMOS, as XBu3
* dn output drive, NOR(dnb, pb)
XAd1 dne dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAu1
XAd2 dne pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAu2
XAd3 ad dnb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XAu3
XAd4 dne pb ad VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XAu4
* dn dump drive, NAND(dn, ph)
XBd1 bd dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND series NMOS on dn, a quarter of XBd2: the dn dump switch turns off after the out switch is on (no break that drops sd)
XBd2 dnbe ph bd VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND series NMOS on ph, as XBu2
XBd3 dnbe dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XBu3
XBd4 dnbe ph VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XBu4

* steering switches
XSuo out upbe su VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up to out: lvt for a low Vsg at out = 0.5 V; W 12: about 50 mV at 64 uA, cascode saturated to VDD - 0.5 V
XSud dump upe su VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up to dump: equal to XSuo, so su does not step when the current steers
XSdo out dne sd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dn from out: 126 uA with under 50 mV at out = 0.5 V; small for leakage and injection on out
XSdd dump dnbe sd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dn from dump: equal to XSdo

* dump buffer, NMOS pair
XBnt bsn iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ NMOS pair tail: 6 reference units = 12 uA
XBn1 ba1 out bsn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ + input (out); lvt in weak inversion so the pair works down to out of about 0.6 V
XBn2 ba2 dump bsn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ - input (dump, unity feedback), equal to XBn1
XBa1 ba1 ba1 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load; lvt keeps the pair's drains high enough for out = VDD - 0.5 V; L = 1 for mirror accuracy
XBa2 ba2 ba2 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, equal to XBa1
XBpx bnx ba2 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the - side current, to be turned into a sink
XBnx bnx bnx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for that copy; lvt matches the other NMOS diodes
* dump buffer, PMOS pair
XBpt bsp pref vb VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6 $ PMOS pair tail: 6 PMOS reference units = 12 uA
XBp1 bb1 out bsp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ + input (out); lvt, W/L 16 (weak inversion) so the pair works up to VDD - 0.5 V at sf
XBp2 bb2 dump bsp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ - input, equal to XBp1
XBb1 bb1 bb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load; lvt so the pair's drains stay low for out = 0.5 V
XBb2 bb2 bb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, equal to XBb1
XBny bpy bb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the - side current, to be turned into a source
XBpy bpy bpy vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for that copy, as XBa1
* dump buffer, output B = 6
XBo1 dump ba1 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ source, 6 x the + side of the NMOS pair
XBo2 dump bpy vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ source, 6 x the - side of the PMOS pair
XBo3 dump bnx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ sink, 6 x the - side of the NMOS pair
XBo4 dump bb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ sink, 6 x the + side of the PMOS pair
* dump reservoir
XCd dump VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, 44 x 44 um at 2 fF/um2: the buffer's dominant pole

* wire loads
Cw_iref iref VSS 20f $ the in-cell gate bus (67 mirror and 67 cascode gates, 6 pass devices, 60 um), apart from the 10 fF between-block route at the level above
Cw_nr nr VSS 1f $ local
Cw_n2 n2 VSS 1f $ local
Cw_pref pref VSS 20f $ PMOS gate line: 67 + 67 gates, 6 pass devices, a 60 um bus
Cw_pr pr VSS 1f $ local
Cw_vu vu VSS 20f $ header output: the PMOS units' supply bus, 60 um
Cw_slp slp VSS 1f $ local
Cw_slpb slpb VSS 1f $ local
Cw_sleep sleep VSS 10f $ to the two headers, 40 um
Cw_vb vb VSS 10f $ the buffer's supply bus, 30 um
Cw_prs prs VSS 1f $ local
Cw_us0 us0 VSS 1f $ local source node of bit 0's units
Cw_us1 us1 VSS 1f $ local source node of bit 1's units
Cw_us2 us2 VSS 1f $ local source node of bit 2's units
Cw_us3 us3 VSS 1f $ local source node of bit 3's units
Cw_us4 us4 VSS 2f $ local source node of bit 4's units
Cw_us5 us5 VSS 4f $ local source node of bit 5's units
Cw_c0b c0b VSS 3f $ fanout 3
Cw_c1b c1b VSS 3f $ fanout 3
Cw_c2b c2b VSS 3f $ fanout 3
Cw_c3b c3b VSS 3f $ fanout 3
Cw_c4b c4b VSS 3f $ fanout 3
Cw_c5b c5b VSS 3f $ fanout 3
Cw_gn0 gn0 VSS 2f $ fanout 2
Cw_gn1 gn1 VSS 2f $ fanout 2 (gates of m=2 pairs)
Cw_gn2 gn2 VSS 3f $ a short bus to 4 units
Cw_gn3 gn3 VSS 4f $ a bus to 8 units
Cw_gn4 gn4 VSS 6f $ a bus to 16 units
Cw_gn5 gn5 VSS 10f $ a bus to 32 units
Cw_gp0 gp0 VSS 2f $ fanout 2
Cw_gp1 gp1 VSS 2f $ fanout 2
Cw_gp2 gp2 VSS 3f $ a short bus to 4 units
Cw_gp3 gp3 VSS 4f $ a bus to 8 units
Cw_gp4 gp4 VSS 6f $ a bus to 16 units
Cw_gp5 gp5 VSS 10f $ a bus to 32 units
Cw_dm0 dm0 VSS 1f $ local
Cw_dm1 dm1 VSS 1f $ local
Cw_dm2 dm2 VSS 1f $ local
Cw_dm3 dm3 VSS 2f $ local, 8 units
Cw_dm4 dm4 VSS 3f $ local, 16 units
Cw_dm5 dm5 VSS 5f $ local, 32 units
Cw_um0 um0 VSS 1f $ local
Cw_um1 um1 VSS 1f $ local
Cw_um2 um2 VSS 1f $ local
Cw_um3 um3 VSS 2f $ local, 8 units
Cw_um4 um4 VSS 3f $ local, 16 units
Cw_um5 um5 VSS 5f $ local, 32 units
Cw_sd sd VSS 8f $ cascode drains of 6 bits to the two switches: a 40 um route
Cw_su su VSS 8f $ as sd
Cw_ph ph VSS 6f $ fanout 6
Cw_eh eh VSS 1f $ local
Cw_pb pb VSS 4f $ fanout 4
Cw_upe upe VSS 1f $ fanout 1 (one switch gate)
Cw_upbe upbe VSS 1f $ fanout 1
Cw_dne dne VSS 1f $ fanout 1
Cw_dnbe dnbe VSS 1f $ fanout 1
Cw_au au VSS 1f $ local
Cw_bu bu VSS 1f $ local
Cw_ad ad VSS 1f $ local
Cw_bd bd VSS 1f $ local
Cw_dump dump VSS 10f $ switch drains, buffer input and output, reservoir: a 40 um route
Cw_bsn bsn VSS 1f $ local
Cw_bsp bsp VSS 1f $ local
Cw_ba1 ba1 VSS 2f $ fanout 2 (diode, output bank)
Cw_ba2 ba2 VSS 2f $ fanout 2
Cw_bnx bnx VSS 2f $ fanout 2
Cw_bb1 bb1 VSS 2f $ fanout 2
Cw_bb2 bb2 VSS 2f $ fanout 2
Cw_bpy bpy VSS 2f $ fanout 2
.ends cp
