* cp: cascoded current-steering charge pump of misty-lock (the plan (architecture), Blocks, cp).
* Ports: up upb dn dnb (complementary pairs from the pfd; up high = source Icp into out, dn high = sink
*        Icp from out), hold late (either high stops the pump: the OR is here, no clock, finding D7),
*        code5..code0 (static 6-bit binary pump code, code5 the MSB: Icp = code x 2 uA), iref (20 uA
*        sourced by the bias cell into the diode-connected reference here), out (to the loop filter's
*        cpo), VDD, VSS.
* Structure:
*   - Self-biased (Sooch) cascode mirrors: the unit mirror and its cascode share one gate line; the
*     cascode has the lower threshold (lvt) and the wider W/L, so the mirror keeps about 0.15 to 0.25 V
*     across it at every corner without a separate cascode bias (no start-up state).  The reference,
*     the PMOS-side copy and all outputs use the same unit at the same current density, so the mirror
*     drain voltages match and Iup tracks Idn.
*   - Units of 2 uA; bit b has 2^b units, gated by switching its gate line to the bias or to the rail
*     (the code is static).  The lvt PMOS units still leak at Vsg = 0 at fs, 125 C (1.2 uA for 63 off
*     units), so each PMOS bit also has a standard-Vt supply switch; the reference has an always-on copy.
*   - Each side's current flows through a pair of steering switches, to out or to the dump node; the
*     dump node is held at out by a unity-gain rail-to-rail buffer (complementary input pairs,
*     current-mirror output, gain B = 6), and the two switches of each pair are equal, so the cascode
*     drains see no step when the current steers (an unequal up pair cost a 52 ps static phase offset
*     at ss, finding C3).
*   - pump enable ph = not(hold or late); up_eff = nor(upb, not ph), upb_eff = nand(up, ph) and the
*     same for dn: one gate from each input to each switch, so the pairs stay complementary; the stop
*     path (late -> ph -> pb -> switches) is sized for the 2 ns stop of finding D7.
*   - Standby (finding C7): with iref = 0 (the bias cell's en low) a sleep level read from iref turns off
*     two standard-Vt headers over the PMOS units, the PMOS reference and the dump buffer's PMOS side.
.subckt cp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD VSS

* ---------------- reference (iref, 20 uA = 10 units) ----------------
XNDr nr iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ reference mirror: 10 units of W/L 1/2 at 2 uA each (Vov about 0.18 V); L = 2 um for matching and output resistance
XNCr iref iref nr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ reference cascode: lvt and W/L 8 so its Vgs is 0.2 V under the mirror's; its drain is the shared gate line (Sooch)
* PMOS-side reference: an NMOS copy of 20 uA pulls from the PMOS reference stack.
XN2m n2 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ copy of the reference unit: 20 uA for the PMOS reference
XN2c pref iref n2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ its cascode, as the reference cascode
XPDs prs VSS vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 $ always-on copy of the bit switches (W/L 4 per unit, about 3 mV at 2 uA), so the reference sees the same source drop as the outputs
XPDr pr pref prs VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 $ PMOS reference mirror: 10 units, lvt so the stack leaves headroom at 1.71 V; W/L 1.5 at 2 uA (Vov about 0.25 V); L = 2 um for matching
XPCr pref pref pr VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10 $ PMOS reference cascode: W/L 16 so it leaves about 0.25 V on the mirror; L = 1 um for output resistance; its drain is the PMOS gate line

* ---------------- standby: no iref, no supply to the PMOS side ----------------
* The cell has no enable port: it reads standby from iref itself. XKn, a copy of two reference units, pulls slp
* low while iref flows; with the bias cell's en low (iref = 0) XKp pulls it high. Buffered, it turns off the
* headers XHs (every PMOS unit and the PMOS reference) and XHb (the dump buffer's PMOS side): their lvt devices
* leak at Vsg = 0 at fs, 125 C (2.4 uA through the buffer's x6 mirrors without the headers). The reference and
* the units sit under the same header, so its drop does not move their match.
XKn slp iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two reference units: 4 uA while iref flows, off at iref = 0
XKp slp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA at every corner, so XKn wins by 4x or more while running
XKi1n slpb slp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer, min N; L 0.5 against off leakage (slp is a slow level)
XKi1p slpb slp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip
XKi2n sleep slpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the headers' gates (about 1.5 pF: a slow level, so 2x min is enough)
XKi2p sleep slpb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the NMOS
XHs vu sleep VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=18 $ header of the PMOS units and reference, standard Vt, L 0.5 to leak little when off (as the bit switches): W 180 um, about 3 mV at the largest current (code 63 + reference, 180 uA at ff)
XHb vb sleep VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 $ header of the dump buffer's PMOS side (its own, so the buffer's output current does not move the units' source), L 0.5, W 120 um

* ---------------- code decoding: gate lines per bit ----------------
* Inverters for the code bits (minimum logic, static inputs).
XIc0n c0b code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, minimum size; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc0p c0b code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc1n c1b code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, minimum size; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc1p c1b code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc2n c2b code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, minimum size; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc2p c2b code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc3n c3b code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, minimum size; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc3p c3b code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc4n c4b code4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, minimum size; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc4p c4b code4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc5n c5b code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code inverter, minimum size; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
XIc5p c5b code5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip; L 0.5: a static level, and the short device leaked 83 nA off at fs, 125 C
* NMOS gate line gnK = iref when codeK else VSS; PMOS gate line gpK = pref when codeK else VDD.
* The pass devices carry no DC current (gates only): minimum sizes; the pull devices hold an off line at the rail.
* A PMOS line is passed by a transmission gate: pref is 0.78 V at sf, which a PMOS alone does not pass (failures
* L10: the operating point hides it, a transient from power-up does not), and 1.39 V at fs, close to an NMOS's
* gate level less its threshold (an NMOS alone was not simulated).  An NMOS
* line needs only its NMOS pass (iref 0.72 to 0.78 V at every corner).
XGn0a gn0 code0 iref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass iref to bit 0's line: gate-only load, minimum
XGn0b gn0 c0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold bit 0's line at VSS when off, minimum
XGp0a gp0 c0b pref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass pref to bit 0's PMOS line, minimum
XGp0c gp0 code0 pref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half of bit 0's transmission gate: the PMOS alone cannot pull the line down to pref (0.78 V at sf) with its body at VDD; from power-up the lines stayed 0.15 to 0.27 V over pref at sf, the up units nearly off (failures L10); minimum, gates only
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

* ---------------- DN current: units into node sd (2^K units for bit K) ----------------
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

* ---------------- UP current: units out of node su ----------------
XUs0 us0 c0b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ bit 0 supply switch, W/L 2/0.5 per unit: a standard-Vt PMOS, long enough to leak little at Vsg = 0, blocks the lvt units' leakage when the bit is off (1.2 uA at fs, 125 C)
XUm0 um0 gp0 us0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ bit 0: 1 PMOS unit, same as the PMOS reference unit
XUc0 su gp0 um0 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ its cascode, same as the PMOS reference cascode
XUs1 us1 c1b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ bit 1 supply switch, W/L 2/0.5 per unit: a standard-Vt PMOS, long enough to leak little at Vsg = 0, blocks the lvt units' leakage when the bit is off (1.2 uA at fs, 125 C)
XUm1 um1 gp1 us1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ bit 1: 2 units
XUc1 su gp1 um1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ bit 1 cascodes
XUs2 us2 c2b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ bit 2 supply switch, W/L 2/0.5 per unit: a standard-Vt PMOS, long enough to leak little at Vsg = 0, blocks the lvt units' leakage when the bit is off (1.2 uA at fs, 125 C)
XUm2 um2 gp2 us2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ bit 2: 4 units
XUc2 su gp2 um2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ bit 2 cascodes
XUs3 us3 c3b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ bit 3 supply switch, W/L 2/0.5 per unit: a standard-Vt PMOS, long enough to leak little at Vsg = 0, blocks the lvt units' leakage when the bit is off (1.2 uA at fs, 125 C)
XUm3 um3 gp3 us3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 $ bit 3: 8 units
XUc3 su gp3 um3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 $ bit 3 cascodes
XUs4 us4 c4b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ bit 4 supply switch, W/L 2/0.5 per unit: a standard-Vt PMOS, long enough to leak little at Vsg = 0, blocks the lvt units' leakage when the bit is off (1.2 uA at fs, 125 C)
XUm4 um4 gp4 us4 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 $ bit 4: 16 units
XUc4 su gp4 um4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16 $ bit 4 cascodes
XUs5 us5 c5b vu VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 $ bit 5 supply switch, W/L 2/0.5 per unit: a standard-Vt PMOS, long enough to leak little at Vsg = 0, blocks the lvt units' leakage when the bit is off (1.2 uA at fs, 125 C)
XUm5 um5 gp5 us5 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 $ bit 5: 32 units
XUc5 su gp5 um5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=32 $ bit 5 cascodes

* ---------------- pump enable and switch drive ----------------
XEn1 ph hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR(hold, late) parallel NMOS, 4x min: ph falls fast when late rises (the pump must stop within 2 ns of a missing reference edge, finding D7)
XEn2 ph late VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR(hold, late) parallel NMOS, as XEn1: late to ph is the first gate of the stop path
XEp1 eh hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR series PMOS: 2 x 2 x min so the stack is as strong as one 0.84 um PMOS
XEp2 ph late eh VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR series PMOS, as XEp1
XEin pb ph VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pb = hold or late; drives two NOR gates (8 um of gate): 4x min so pb rises fast on a stop
XEip pb ph VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x the NMOS for a mid-rail trip; pb rising turns the output switches off (the stop path)
* up_eff = NOR(upb, pb): drives the up dump switch (PMOS, on when low).
XAu1 upe upb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down; 2x min: drives a 4 um switch gate in about 50 ps
XAu2 upe pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-down, as XAu1
XAu3 au upb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ NOR series PMOS: 2 x 2 x the NMOS for a symmetric edge
XAu4 upe pb au VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ NOR series PMOS, as XAu3
* upb_eff = NAND(up, ph): drives the up output switch (PMOS, on when low).
XBu1 bu up VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND series NMOS: 2x the NOR's pull-down, same strength as one 0.84 um device
XBu2 upbe ph bu VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND series NMOS, as XBu1
XBu3 upbe up VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND parallel PMOS: 2x the NMOS strength of one pull-down
XBu4 upbe ph VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND parallel PMOS, as XBu3
* dn_eff = NOR(dnb, pb): drives the dn output switch (NMOS, on when high).
XAd1 dne dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAu1
XAd2 dne pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XAu2
XAd3 ad dnb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XAu3
XAd4 dne pb ad VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as XAu4
* dnb_eff = NAND(dn, ph): drives the dn dump switch (NMOS, on when high).
XBd1 bd dn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XBu1
XBd2 dnbe ph bd VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XBu2
XBd3 dnbe dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XBu3
XBd4 dnbe ph VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XBu4

* ---------------- steering switches ----------------
XSuo out upbe su VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up to out: lvt (minimum L 0.35) for a low Vsg at out = 0.5 V; W = 12 keeps its drop near 50 mV at 64 uA, so the cascode stays saturated at out = VDD - 0.5 V (a standard-Vt switch here leaked 69 pA of drain junction at fs, 125 C)
XSud dump upe su VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up to dump: equal to XSuo, so su sits at the same drop above dump as above out and does not step when the current steers (a 2x switch here stepped su by 28 mV and cost 2.9 fC a cycle at ss: a 52 ps static phase offset)
XSdo out dne sd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dn from out: 126 uA with under 50 mV at out = 0.5 V; small for leakage and injection on out
XSdd dump dnbe sd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dn from dump: equal to XSdo

* ---------------- dump buffer: unity gain, rail-to-rail input, dump follows out ----------------
* NMOS pair (covers out above about 0.7 V), tail 12 uA (6 units of the reference).
XBnt bsn iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ NMOS pair tail: 6 reference units = 12 uA
XBn1 ba1 out bsn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ + input (out); lvt in weak inversion so the pair works down to out of about 0.6 V
XBn2 ba2 dump bsn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ - input (dump, unity feedback), equal to XBn1
XBa1 ba1 ba1 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load; lvt keeps the pair's drains high enough for out = VDD - 0.5 V; L = 1 for mirror accuracy
XBa2 ba2 ba2 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, equal to XBa1
XBpx bnx ba2 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the - side current, to be turned into a sink
XBnx bnx bnx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for that copy; lvt matches the other NMOS diodes
* PMOS pair (covers out below about 1.2 V), tail 12 uA (6 PMOS units).
XBpt bsp pref vb VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6 $ PMOS pair tail: 6 PMOS reference units = 12 uA
XBp1 bb1 out bsp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ + input (out); lvt, W/L 16 (weak inversion) so the pair works up to VDD - 0.5 V at sf
XBp2 bb2 dump bsp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ - input, equal to XBp1
XBb1 bb1 bb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load; lvt so the pair's drains stay low for out = 0.5 V
XBb2 bb2 bb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, equal to XBb1
XBny bpy bb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of the - side current, to be turned into a source
XBpy bpy bpy vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for that copy, as XBa1
* Output stage: B = 6 copies; sources up to 6 x 12 uA per active pair (up to 144 uA with both on).
XBo1 dump ba1 vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ source, 6 x the + side of the NMOS pair
XBo2 dump bpy vb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ source, 6 x the - side of the PMOS pair
XBo3 dump bnx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ sink, 6 x the - side of the NMOS pair
XBo4 dump bb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ sink, 6 x the + side of the PMOS pair
* Dump reservoir: sets the buffer's dominant pole (unity gain near 40 MHz, mirror poles above 200 MHz) and
* holds dump within tens of mV through a full-current pulse while the buffer responds.
XCd dump VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF: 44 x 44 um at 2 fF/um2

* ---------------- wire loads (floorplan: about 60 x 40 um, 1 fF a fanout) ----------------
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
