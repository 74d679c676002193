* lpf: the loop filter, passive third order (the plan (architecture), Blocks; the design review, finding D1).
* Ports: cpo (pump output), vctrl (to vtoi), vforce (forced level from bias), force / forceb (force switches,
* complementary), VDD, VSS.
*   cpo --+-- C1 2 pF -- VSS
*         +-- R2 12 kOhm -- nz -- C2 50 pF -- VSS
*         +-- R3 18 kOhm -- vctrl -- C3 (0.2 pF with vtoi's gate) -- VSS
* Resistors are res_high_po (the same type as the bias cell's Iu = Vx/R, so Icp x R2 tracks the resistor corner);
* capacitors are cap_mim_m3_1 with the bottom plate (c1, metal3) on VSS so its substrate parasitic is shorted.
* Force switches tie all three capacitor nodes to vforce together, so the 50 pF settles through its own switch
* and not through R2 (finding D5); their off leakage counts in the hold droop.
.subckt lpf cpo vctrl vforce force forceb VDD VSS
* C1: 2 pF = 2 fF/um2 x (w+0.15)(l+0.15): 31.5 x 31.5 um gives 2.00 pF at tt.
XC1 cpo VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* R2: 12 kOhm zero resistor; w = 0.69 um (width 2x min for matching, body 471 Ohm/um); l = 24.35 um gives 12.0 kOhm at tt, 27 C.
XR2 cpo nz VSS sky130_fd_pr__res_high_po w=0.69 l=24.35
* C2: 50 pF integrating capacitor: 158 x 158 um (2 fF/um2) gives 50.0 pF at tt.
XC2 nz VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* R3: 18 kOhm third-pole resistor; w = 0.69 um as R2; l = 37.0 um gives 18.0 kOhm at tt, 27 C.
XR3 cpo vctrl VSS sky130_fd_pr__res_high_po w=0.69 l=37.0
* C3: 0.2 pF less vtoi's gate and the 10 fF vctrl route of the level above. vtoi scaled by 4 (its noise) put
* about 147 fF on vctrl at tt (37 fF before; ac at 1 MHz, 0.9 V), 110 fF more, so this device shrank by as
* much and the total, the third pole and the loop's bandwidth, peaking and margin stay as they were:
* 4.65 x 4.65 um gives 0.046 pF at tt (8.7 x 8.7 um, 0.157 pF, before), about 0.203 pF in all.
XC3 vctrl VSS sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
* Force switches (transmission gates, gates on force / forceb):
* on nz (50 pF): Ron about 0.5 kOhm so tau = 25 ns, settled to 5 mV in 0.4 us with the buffer's own settling.
XSN2 nz force vforce VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 nz forceb vforce VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* on cpo (2 pF): 4 times smaller, tau still about 10 ns; smaller leakage onto the held node.
XSN1 cpo force vforce VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 cpo forceb vforce VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* on vctrl (0.2 pF): minimum widths; tau about 1 ns.
XSN3 vctrl force vforce VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 vctrl forceb vforce VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Wire loads (floorplan estimate): nz is the 160 um route to C2's top plate and the switch drains.
Cw_nz nz VSS 8f
.ends lpf
