* bias twin: iref sources 20 uA x VDD / 1.8 V (Iu ~ VDD / R); vforce is the selected ladder tap
* (sel 00: 0.3 VDD, 01 and 11: 0.5 VDD, 10: 0.7 VDD, the pin table's encoding) through 50 Ohm. en low: all off. force: the cell's
* buffer drives the tap while high and parks vforce on it while low, so the twin holds the tap either way.
.subckt bias en force sel1 sel0 iref vforce VDD VSS
.param lv = 0.5
Biref VDD iref I = 20u * v(VDD,VSS) / 1.8 * 0.5 * (1 + tanh((v(en,VSS) - 0.9) / 0.05))
Rclamp iref VSS 1e9
Bf vf VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(en,VSS) - 0.9) / 0.05)) *
+ (0.5 + 0.2 * 0.5 * (1 + tanh((v(sel1,VSS) - 0.9) / 0.05)) * 0.5 * (1 - tanh((v(sel0,VSS) - 0.9) / 0.05))
+      - 0.2 * 0.5 * (1 - tanh((v(sel1,VSS) - 0.9) / 0.05)) * 0.5 * (1 - tanh((v(sel0,VSS) - 0.9) / 0.05)))
Rf vf vforce 50
.ends bias
