* clkbuf: output clock buffer of misty-lock, the converter's sampling-clock driver.
* Ports: in (the ring's buffered clock ck, 0.9 to 1.1 GHz, rail to rail), en (high: run; low: park),
* out (to the converter's sampling switch, 150 fF at the level above), VDD, VSS.
* Park (the design review, finding C7): en low holds out low with no path from VDD to VSS in any stage.
* I1 is a NOR with enb (= not en): a series PMOS header (gate enb) cuts its pull-up and a small NMOS (gate
* enb) holds s1 low; Rf then takes ac to s1 = 0 with no current, so I1's NMOS is off as well, and I2..I5
* settle to s2 high, s3 low, s4 high, out low. ac is parked at VSS because in standby the ring's first
* buffer parks ck low (vco, en low): Cc holds no charge, and the first rising edge of ck at restart takes
* ac to about VDD, never above it.
* Topology (the plan (architecture), Blocks; the design review, finding D9): in is AC-coupled through Cc to
* the first inverter I1, which res_high_po Rf self-biases at its own trip point (output to input); then four
* more inversions I2..I5, with P/N ratio 2.6 (I1 3.25, see below). Five inversions in all: out is ck inverted.
* Duty rule used for the sizes: each inverter's rise/fall imbalance at a skewed corner is a roughly fixed
* share of its delay, and an input edge reaches out through the odd stages with one device type and through
* the even stages with the other. The imbalances cancel when the odd stages' delays add up to the even
* stages' delays: I1, I3 and I5 are fast (fanout 1.25, 1 and about 2), I2 and I4 slow (fanout 3 and 3.3).
* I2 to I5 are 1.5 times the smallest sizes that met the corners: random mismatch sets their width
* (duty sigma 0.32% -> 0.25% at ss for 0.2 mW).
* Lengths are the minimum 0.15 um throughout: speed, not flicker, matters in this open-loop chain.
* Diffusion: one finger per device as drawn here (ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) um).
.subckt clkbuf in en out VDD VSS

* AC coupling. 7 x 7 um MIM, about 102 fF at tt (89 to 117 fF over the cap corners): ten times I1's input
* capacitance, so nearly the full ck swing reaches ac (1.79 V at tt; the edge at ac is as steep as ck's) and
* the load on ck is about I1's gate alone (9.5 fF measured, bottom plate included). c1 is taken to be the
* met3 bottom plate and faces the driven side (to confirm when drawn).
XCc ac in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Self-bias. 0.35 x 60 um high-R poly, about 61 kOhm at tt (52 to 71 kOhm over the corners): between edges
* I1 is switched hard, and ac relaxes with Rf x (Cc + 10 fF) = 6.8 ns, a corner of about 23 MHz; the droop
* at ac over a half period is 0.12 V at tt. Small-signal at the bias point, I1's gain divides Rf (Miller)
* and the corner is 0.2 GHz. Narrowest width for the shortest resistor: its 2 fF of poly capacitance
* splits over ac and s1, and a longer Rf loads s1 enough to upset the delay balance below.
XRf s1 ac VSS sky130_fd_pr__res_high_po w=0.35 l=60

* I1: 1.2 / 3.9 um, its PMOS in series with the park header. Gate about 8 fF, so the load on ck stays under
* 15 fF. Drives only I2 (fanout about 1.5), so it is a fast stage and its own imbalance is small. Its P/N
* sets the chain's duty offset (the self-bias does not cancel it: doc/failures.md, clkbuf 6), about 1.2
* points a um of PMOS: 3.12 um with the header put the pin 1.3 to 1.8 points low, 4.2 um about 0.35 high
* (mean of 30 mismatch samples 50.1 to 51.2% at sf, fs, ss, tt), 3.9 um centres it.
XN1 s1 ac VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XP1 s1 ac x1 VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XP1e x1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
* ^ I1's park header: twice XP1's width, so the stack keeps most of XP1's pull-up; its gate is on enb only
XN1e s1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ park pull-down of s1: minimum, it holds a static level only (about 0.5 fF on s1)
XIen enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ enb = not en: minimum static inverter
* I2: 1.5 / 3.9 um, the second smallest stage, deliberately slow (fanout 3 into I3): even-stage delay.
XN2 s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
* I3: 4.5 / 11.7 um, fast (fanout 1 into I4): odd-stage delay; restores the edge I2 slowed.
XN3 s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP3 s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
* I4: 4.5 / 11.7 um, slow (fanout 3.3 into I5): even-stage delay.
XN4 s4 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP4 s4 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=11.7 l=0.15 ad=3.393 as=3.393 pd=23.98 ps=23.98
* I5: 15 / 39 um, the driver. About 80 fF of gate for 150 fF (fanout about 2): 20-80% edges of 28 to
* 50 ps over the corners, rail to rail at 1.1 GHz; 10 to 12 fingers when drawn.
XN5 out s4 VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XP5 out s4 VDD VDD sky130_fd_pr__pfet_01v8 w=39 l=0.15 ad=11.31 as=11.31 pd=78.58 ps=78.58

* Parasitics from the floorplan estimate.
* Cc's met3 bottom plate to substrate, 49 um2 plus fringe: on in, so ck's driver carries it, not ac.
Cbp_in in VSS 2f
* ac: I1's gate and Rf's end, 2 fanouts.
Cw_ac ac VSS 2f
* s1: I2's gate and Rf's other end, 2 fanouts.
Cw_s1 s1 VSS 2f
* x1: between I1's PMOS and its header, abutted; enb: the park inverter to two gates.
Cw_x1 x1 VSS 1f
Cw_enb enb VSS 1f
* s2: I3's gate, 1 fanout.
Cw_s2 s2 VSS 1f
* s3: I4's gate, 1 fanout.
Cw_s3 s3 VSS 1f
* s4: I5's gate, 1 fanout spread over 54 um of fingers: 2 fF.
Cw_s4 s4 VSS 2f
.ends clkbuf
