* divider: misty-lock feedback divider, a level above (instantiates div2 and div23 only, plus the wire
* loads of the nets between them; not a leaf, never listed among the cells).
* Ports: ck (ring clock, up to 1.1 GHz), p2 p1 p0 (M = 8 + 4 p2 + 2 p1 + p0; 9, 10, 11 are 001, 010, 011),
*        rst (high: resets the div23 chain), en (the PLL's enable; low: standby, the ring stopped with ck
*        parked low, and the three div2 hold their dynamic node: pq, c4 and fcnt low),
*        fdiv (ck / 2M, its rising edge goes to the PFD),
*        fcnt (ck / 8, the counting clock), VDD, VSS.
* ck -> div2 prescaler -> pq (ck/2) -> three div23 (p0 on the first, fastest cell; the last cell's mi
* tied high) -> fdiv = the first cell's mo, high one pq period (two ck periods) every 2M ck periods.
* pq -> div2 -> c4 (ck/4) -> div2 -> fcnt (ck/8). rst sets the 2/3 cells to the state just after an
* fdiv edge (fdiv high while rst is high); after rst falls, fdiv rises again on the M-th pq rising edge,
* one reference period later within about one ck period: the prescaler is not reset by rst (en only
* holds the div2 cells in standby, when ck is stopped; fcnt counts while rst is high, in calibration).
* Standby (en low, ck parked low, rst high): every gate node of the divider sits at a rail: the div2
* cells hold qb high (q low), and the div23 cells, with fi low and rst high, have ga, gb, a, bn low and
* da, db high, all driven.
.subckt divider ck p2 p1 p0 rst en fdiv fcnt VDD VSS
Xpre ck en pq VDD VSS div2 $ TSPC prescaler on the ring's ck
Xd0 pq mo1 p0 rst fo0 fdiv VDD VSS div23 $ first 2/3 cell, weight 1, at ck/2 (up to 0.55 GHz)
Xd1 fo0 mo2 p1 rst fo1 mo1 VDD VSS div23 $ second 2/3 cell, weight 2
Xd2 fo1 VDD p2 rst fo2 mo2 VDD VSS div23 $ last 2/3 cell, weight 4, mi tied high
Xc4 pq en c4 VDD VSS div2 $ counting clock, ck/4
Xc8 c4 en fcnt VDD VSS div2 $ counting clock, ck/8
* wire loads of the nets between the cells (10 fF each, between-block routes)
Cw_pq pq VSS 10f $ prescaler output to the first div23 and the counting div2
Cw_fo0 fo0 VSS 10f $ first to second 2/3 cell
Cw_fo1 fo1 VSS 10f $ second to last 2/3 cell
Cw_mo1 mo1 VSS 10f $ modulus from the second cell back to the first
Cw_mo2 mo2 VSS 10f $ modulus from the last cell back to the second
Cw_c4 c4 VSS 10f $ between the two counting div2
Cw_fo2 fo2 VSS 1f $ the last cell's fo: no fanout, a stub
.ends divider
