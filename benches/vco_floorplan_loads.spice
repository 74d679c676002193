* Floorplan wire loads of the ring cell vco (the third cut's estimate, before it was drawn), kept for the
* movement comparison only: `make movement` inserts them into a copy of cells/vco.spice (before .ends) and
* runs the osc bench on that copy, the schematic as drawn, against the extraction's runs. The drawn cell
* itself carries none (its extraction holds the real ones).
* wire loads (floorplan estimate)
Cw_n1 n1 VSS 12f
* ^ ring node: route between stages about 4 fF, the metal4 strap over the bank's 15 top plates (2.52 um units, no fixed units) about 5 fF, gate stubs of the next stage and the buffer about 3 fF
Cw_sp1 sp1 VSS 3f
Cw_sn1 sn1 VSS 2f
Cw_s10 s10 VSS 1.06f
* ^ switch nets: 0.5 fF of route and drain strap, plus each unit's metal3 bottom plate to substrate, about 0.56 fF a unit (plate 2.8 x 2.8 um, 0.14 um of metal3 around the MIM: 7.8 um2 x 12.4 aF/um2 + 11.2 um x 41 aF/um from the kit's Magic tech file), so 1.06, 1.62, 2.74, 4.98 fF for 1, 2, 4, 8 units
Cw_s11 s11 VSS 1.62f
Cw_s12 s12 VSS 2.74f
Cw_s13 s13 VSS 4.98f
Cw_n2 n2 VSS 12f
* ^ ring node: route between stages about 4 fF, the metal4 strap over the bank's 15 top plates (2.52 um units, no fixed units) about 5 fF, gate stubs of the next stage and the buffer about 3 fF
Cw_sp2 sp2 VSS 3f
Cw_sn2 sn2 VSS 2f
Cw_s20 s20 VSS 1.06f
* ^ switch nets: 0.5 fF of route and drain strap, plus each unit's metal3 bottom plate to substrate, about 0.56 fF a unit (plate 2.8 x 2.8 um, 0.14 um of metal3 around the MIM: 7.8 um2 x 12.4 aF/um2 + 11.2 um x 41 aF/um from the kit's Magic tech file), so 1.06, 1.62, 2.74, 4.98 fF for 1, 2, 4, 8 units
Cw_s21 s21 VSS 1.62f
Cw_s22 s22 VSS 2.74f
Cw_s23 s23 VSS 4.98f
Cw_n3 n3 VSS 12f
* ^ ring node: route between stages about 4 fF, the metal4 strap over the bank's 15 top plates (2.52 um units, no fixed units) about 5 fF, gate stubs of the next stage and the buffer about 3 fF
Cw_sp3 sp3 VSS 3f
Cw_sn3 sn3 VSS 2f
Cw_s30 s30 VSS 1.06f
* ^ switch nets: 0.5 fF of route and drain strap, plus each unit's metal3 bottom plate to substrate, about 0.56 fF a unit (plate 2.8 x 2.8 um, 0.14 um of metal3 around the MIM: 7.8 um2 x 12.4 aF/um2 + 11.2 um x 41 aF/um from the kit's Magic tech file), so 1.06, 1.62, 2.74, 4.98 fF for 1, 2, 4, 8 units
Cw_s31 s31 VSS 1.62f
Cw_s32 s32 VSS 2.74f
Cw_s33 s33 VSS 4.98f
Cw_nb nb VSS 2f
* ^ nb: the second stage's 13.6 um of gate in three fingers and their route
Cw_xb xb VSS 1f
* ^ xb: between the first stage's NMOS and its footer, abutted
