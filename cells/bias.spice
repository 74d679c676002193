* bias: V-to-I reference and forced-level buffer
.subckt bias en force sel1 sel0 iref vforce VDD VSS

* enable
XIen enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable inverter, static: minimum
XIep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS for a mid-rail trip

* tap ladder
XL10 VDD l9 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit: 18 kOhm at tt, width as the filter's R2
XL9 l9 l8 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit
XL8 l8 t7 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit; t7 = 0.70 VDD below three units
XL7 t7 l6 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit
XL6 l6 t5 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit; t5 = 0.50 VDD
XL5 t5 l4 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit
XL4 l4 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit; t3 = 0.30 VDD
XL3 t3 l2 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit
XL2 l2 l1 VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit
XL1 l1 lb VSS sky130_fd_pr__res_high_po w=0.69 l=38.2 $ unit
XLf lb en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ladder footer: Ron about 150 Ohm, 1.5 mV at 10 uA (under 0.1% of a tap)

* V to I reference divider: its own, so that nothing the force buffer's ladder does reaches iref. Parking
* vforce draws on the ladder's taps (about 45 kOhm): on the ladder's t3, iref moved 5 to 8% at each fall of
* force, and a park on t5 pulled t3 through the ladder (Design review, K1). Ten units as the ladder's, twice
* as long: 5 uA at 1.8 V, tap tv at 0.30 VDD, 76 kOhm Thevenin into a gate
XD10 VDD d9 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit: 36 kOhm at tt, the ladder's width; half its current
XD9 d9 d8 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD8 d8 d7 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD7 d7 d6 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD6 d6 d5 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD5 d5 d4 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD4 d4 tv VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit; tv = 0.30 VDD below three units
XD3 tv d2 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD2 d2 d1 VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XD1 d1 db VSS sky130_fd_pr__res_high_po w=0.69 l=76.4 $ unit
XDf db en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider footer: Ron about 300 Ohm, 1.5 mV at 5 uA, as the ladder's footer

* OTA bias
XBh rbt enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header switch: 10 uA with a few mV drop
XRB rbt nb VSS sky130_fd_pr__res_high_po w=0.35 l=105 $ (VDD - 0.75 V) / 110 kOhm = 9.5 uA at tt; minimum width keeps it short
XNb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2 at 10 uA (Vov about 0.2 V); L 2 for the tails' output resistance
XNbo nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nb at VSS when off: minimum
XNpb pb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode: 10 uA into the PMOS bias diode
XPb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, W/L 5 at 10 uA (Vov about 0.25 V): tail headroom
XPbo pb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pb at VDD when off: minimum

* the vforce buffer's own tail bias: copies of nb and pb into diodes of its own, so the kick of its rails'
* cut when force falls (its x6 tails' gates, about 1.4 pF) lands on nbf and pbf, not on the V to I's tail
* bias: on pb, iref moved 2.1% at each fall of force (Design review, K1; Failures)
XNpf pbf nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode: 10 uA into the buffer's PMOS bias diode
XPbf pbf pbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XPb: the buffer's PMOS tails copy it
XPbfo pbf en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pbf at VDD when off: minimum
XPnf nbf pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XPb: 10 uA into the buffer's NMOS bias diode
XNbf nbf nbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XNb: the buffer's NMOS tails copy it
XNbfo nbf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nbf at VSS when off: minimum

* V to I, Iu = tv / RI
XVt vts pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ OTA tail: one copy of the PMOS bias, 10 uA
XV1 vk vs vts VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ + input (vs); PMOS lvt pair for 0.3 VDD; L 1 for offset
XV2 g tv vts VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ - input (tv = 0.30 VDD), equal to XV1
XV3 vk vk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load diode at 5 uA; long for offset
XV4 g vk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, equal to XV3; its drain is the OTA output
XVg g en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MP and PO off (gate at VDD) when en is low: minimum
XCg g VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: dominant pole, unity gain near 60 MHz
XMP vs g VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 16: g at 0.4 to 0.8 V, inside the OTA's output range
XRI vs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=55.8 $ 27 kOhm: 20.0 uA at tt; width as the filter's R2
XPO iref g VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 copy of MP out of iref; L = 2 um for output resistance

* tap select: the pin table's encoding, as the RTL drives it (Design review, K1): 00 vlo (t3), 01 vmid (t5),
* 10 vhi (t7), 11 decoded as vmid. With force low the logic always leaves 01, so vforce parks on t5, never on
* t3, the V to I's own reference tap
XS1n s1b sel1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select logic: minimum devices throughout
XS1p s1b sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
* slo = NOR(sel1, sel0): 00
XLo1 slo sel1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XLo2 slo sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XLo3 xlo sel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS; static, so no upsizing
XLo4 slo sel0 xlo VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS
* shi = NOR(sel0, s1b): 10
XHi1 shi sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XHi2 shi s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XHi3 xhi sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS
XHi4 shi s1b xhi VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS
* smid = NOR(slo, shi): 01 and 11
XMi1 smid slo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XMi2 smid shi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XMi3 xmi slo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS
XMi4 smid shi xmi VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series PMOS
* select complements
XCl1 slob slo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum
XCl2 slob slo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
XCh1 shib shi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum
XCh2 shib shi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
XCm1 smidb smid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter, minimum
XCm2 smidb smid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS
* tap transmission gates
XTl1 t3 slo vsel VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate-only load: minimum
XTl2 t3 slob vsel VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS half for the upper taps
XTm1 t5 smid vsel VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail: lvt and W 1, so the park path stays a few kOhm at sf cold, where both standard devices barely turn on at 0.85 V
XTm2 t5 smidb vsel VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half: lvt at its minimum L, 2x the NMOS
XTh1 t7 shi vsel VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTl1
XTh2 t7 shib vsel VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTl2

* vforce buffer enable: on only while forcing (fen = en AND force). With force low (every locked state) a
* header and a footer cut the whole buffer (its only compensation is the 52 pF it forces; on the 25 fF
* left with the switches open it ran a limit cycle: Design review, G1) and vforce is parked on the tap.
XFe1 fx force fe1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND(en, force), series NMOS, 2x min for the stack; L 0.5 against off leakage (a static level, as the pump's code inverters)
XFe2 fe1 en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND series NMOS, as XFe1
XFe3 fx force VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND parallel PMOS, as the NMOS stack for a mid-rail trip; L 0.5 against off leakage
XFe4 fx en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND parallel PMOS, as XFe3
XFe5 fen fx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fen: footer (about 70 fF), clamp, park and inverter gates in about 1 ns; L 0.5 against off leakage
XFe6 fen fx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS for a mid-rail trip
XFe7 fenb fen VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fenb: header (about 0.14 pF), clamp and park gates in about 1 ns; L 0.5 against off leakage
XFe8 fenb fen VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the NMOS for a mid-rail trip
XFh vbp fenb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 $ buffer header, W 80: about 10 mV at the buffer's 0.45 mA quiescent; standard Vt, so the cut buffer leaks nA, not the x18 lvt banks' uA
XFf vbn fen VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ buffer footer, W 40: about 5 mV at 0.45 mA; standard Vt, as the header
* vforce parked on the selected tap while the buffer is off: the force switches' off leakage stays small
XPk1 vforce fenb vsel VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park gate: an abort in a trim window parks vforce from vlo or vhi onto t5 (mid-rail): lvt, W 1, so it travels through the tap's 45 kOhm, not through an off-ish minimum gate (about 90 kOhm at sf, -40 C)
XPk2 vforce fen vsel VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half: lvt at its minimum L, 2x the NMOS

* vforce buffer, NMOS pair (on vbp and vbn, the cut rails; 3 units of each device: the slew and gain to force
* 52 pF through the filter's switches in 0.4 us at ss and sf)
XFnt fsn nbf vbn VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ NMOS tail: 6 copies of its own bias diode, 60 uA
XFn1 fa1 vsel fsn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ + input; lvt in weak inversion (gm about 0.9 mS at 30 uA)
XFn2 fa2 vforce fsn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ - input (unity feedback), equal to XFn1
XFa1 fa1 fa1 vbp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ diode load at 30 uA; lvt for 0.70 VDD; L 2 so the x6 copies match
XFa2 fa2 fa2 vbp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ diode load, equal to XFa1
XFpx fnx fa2 vbp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ 1:1 copy of the - side, to be turned into a sink
XFnx fnx fnx vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ diode for that copy
* vforce buffer, PMOS pair
XFpt fsp pbf vbp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 $ PMOS tail: 6 copies of its own PMOS bias, 60 uA
XFp1 fb1 vsel fsp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 $ + input; lvt, W/L 32 a unit (weak inversion) so it works up to 0.7 VDD at sf
XFp2 fb2 vforce fsp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 $ - input, equal to XFp1
XFb1 fb1 fb1 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ diode load at 30 uA; lvt for 0.30 VDD; L 2 as the PMOS diodes
XFb2 fb2 fb2 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ diode load, equal to XFb1
XFny fpy fb2 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 1:1 copy of the - side, to be turned into a source
XFpy fpy fpy vbp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 $ diode for that copy
* vforce buffer, output B = 6
XFo1 vforce fa1 vbp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18 $ source, 6 x the + side of the NMOS pair: up to 360 uA
XFo2 vforce fpy vbp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18 $ source, 6 x the - side of the PMOS pair
XFo3 vforce fnx vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 $ sink, 6 x the - side of the NMOS pair
XFo4 vforce fb1 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 $ sink, 6 x the + side of the PMOS pair

* vforce damping: an R-C on vforce; it takes the ring off the output when the filter's switches open with
* the buffer still on (force falling) and through the switches' kOhms while forcing
XCs vforce vsn sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 $ 2 pF: several times the 0.8 pF of vforce's own node
XRs vsn VSS VSS sky130_fd_pr__res_high_po w=0.69 l=2.03 $ 1 kOhm: about 1/(2 pi f C) at the 100 to 150 MHz of the ring

* off-state gate clamps (buffer off): the output banks' gates to the rails beyond their cut sources
XFq1 fa1 fen VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off: fa1 (about 3 pF of the x21 gates) to VDD in about 3 ns, so the bank stops at force low
XFq2 fpy fen VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off: fpy to VDD, as XFq1
XFq3 fnx fenb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off: fnx (about 1.5 pF) to VSS in about 2 ns
XFq4 fb1 fenb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off: fb1 to VSS, as XFq3

* wire loads
Cw_enb enb VSS 3f $ fanout 2 (header, nb hold)
Cw_l9 l9 VSS 1f $ ladder joint
Cw_l8 l8 VSS 1f $ ladder joint
Cw_l6 l6 VSS 1f $ ladder joint
Cw_l4 l4 VSS 1f $ ladder joint
Cw_l2 l2 VSS 1f $ ladder joint
Cw_l1 l1 VSS 1f $ ladder joint
Cw_lb lb VSS 1f $ ladder foot
Cw_d9 d9 VSS 1f $ divider joint
Cw_d8 d8 VSS 1f $ divider joint
Cw_d7 d7 VSS 1f $ divider joint
Cw_d6 d6 VSS 1f $ divider joint
Cw_d5 d5 VSS 1f $ divider joint
Cw_d4 d4 VSS 1f $ divider joint
Cw_tv tv VSS 3f $ the V to I's input, a route along the ladder
Cw_d2 d2 VSS 1f $ divider joint
Cw_d1 d1 VSS 1f $ divider joint
Cw_db db VSS 1f $ divider foot
Cw_t7 t7 VSS 2f $ fanout 2
Cw_t5 t5 VSS 2f $ fanout 2
Cw_t3 t3 VSS 2f $ fanout 2 (transmission gate)
Cw_rbt rbt VSS 1f $ local
Cw_nb nb VSS 4f $ fanout 4
Cw_nbf nbf VSS 5f $ fanout 3, along the x6 tail
Cw_pb pb VSS 5f $ fanout 4 and a route to the V to I
Cw_pbf pbf VSS 5f $ fanout 3, along the x6 tail
Cw_vts vts VSS 1f $ local
Cw_vk vk VSS 2f $ fanout 2
Cw_g g VSS 3f $ fanout 3 (MP, PO, pull-up)
Cw_vs vs VSS 2f $ fanout 2 (RI, OTA input)
Cw_s1b s1b VSS 2f $ fanout 2
Cw_slo slo VSS 3f $ fanout 3
Cw_shi shi VSS 3f $ fanout 3
Cw_smid smid VSS 2f $ fanout 2
Cw_xlo xlo VSS 1f $ local
Cw_xhi xhi VSS 1f $ local
Cw_xmi xmi VSS 1f $ local
Cw_slob slob VSS 1f $ fanout 1
Cw_shib shib VSS 1f $ fanout 1
Cw_smidb smidb VSS 1f $ fanout 1
Cw_vsel vsel VSS 6f $ three gates' drains, two buffer inputs and the park gate
Cw_fsn fsn VSS 2f $ local, three units
Cw_fsp fsp VSS 2f $ local, three units
Cw_fa1 fa1 VSS 4f $ fanout 2 (diode, output bank), across the x18 bank
Cw_fa2 fa2 VSS 4f $ fanout 2, across the x18 bank
Cw_fnx fnx VSS 4f $ fanout 2, across the x18 bank
Cw_fb1 fb1 VSS 4f $ fanout 2, across the x18 bank
Cw_fb2 fb2 VSS 4f $ fanout 2, across the x18 bank
Cw_fpy fpy VSS 4f $ fanout 2, across the x18 bank
Cw_fe1 fe1 VSS 1f $ local
Cw_fenb fenb VSS 8f $ fanout 4 (header along its 80 um, park, two clamps)
Cw_fen fen VSS 8f $ fanout 5 (footer along its 40 um, park, two clamps, inverter)
Cw_fx fx VSS 1f $ local
Cw_vbp vbp VSS 10f $ the buffer's PMOS rail, a route across it
Cw_vbn vbn VSS 10f $ the buffer's NMOS rail, a route across it
Cw_vsn vsn VSS 1f $ local
.ends bias
