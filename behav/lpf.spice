* lpf twin: the same ideal values as the cell (C1 2 pF, R2 12 kOhm + C2 50 pF, R3 18 kOhm, C3 0.2 pF),
* with ideal switches of 500 Ohm to vforce on all three capacitor nodes.
.subckt lpf cpo vctrl vforce force forceb VDD VSS
C1 cpo VSS 2p
R2 cpo nz 12k
C2 nz VSS 50p
R3 cpo vctrl 18k
C3 vctrl VSS 0.2p
S1 cpo vforce force VSS swf
S2 nz vforce force VSS swf
S3 vctrl vforce force VSS swf
.model swf sw vt=0.9 vh=0.1 ron=500 roff=1e12
.ends lpf
