* divider: feedback divider, a div2 prescaler, three div23 and two counting div2
.subckt divider ck p2 p1 p0 rst en fdiv fcnt VDD VSS
* prescaler and 2/3 chain
Xpre ck en pq VDD VSS div2 $ TSPC prescaler on the ring's ck
Xd0 pq mo1 p0 rst fo0 fdiv VDD VSS div23 $ first 2/3 cell, weight 1, at ck/2 (up to 0.55 GHz)
Xd1 fo0 mo2 p1 rst fo1 mo1 VDD VSS div23 $ second 2/3 cell, weight 2
Xd2 fo1 VDD p2 rst fo2 mo2 VDD VSS div23 $ last 2/3 cell, weight 4, mi tied high
* counting clock
Xc4 pq en c4 VDD VSS div2 $ counting clock, ck/4
Xc8 c4 en fcnt VDD VSS div2 $ counting clock, ck/8
* wire loads, between-block routes
Cw_pq pq VSS 10f $ prescaler output to the first div23 and the counting div2
Cw_fo0 fo0 VSS 10f $ first to second 2/3 cell
Cw_fo1 fo1 VSS 10f $ second to last 2/3 cell
Cw_mo1 mo1 VSS 10f $ modulus from the second cell back to the first
Cw_mo2 mo2 VSS 10f $ modulus from the last cell back to the second
Cw_c4 c4 VSS 10f $ between the two counting div2
Cw_fo2 fo2 VSS 1f $ the last cell's fo: no fanout, a stub
.ends divider
