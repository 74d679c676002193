* cp twin: Icp = code x Iu with Iu = I(iref) / 10 (iref terminated in 10 kOhm: Iu = v(iref) / 100 kOhm);
* up sources Icp into out, dn sinks it; off when hold or late is high. Ideal match, no charge injection.
.subckt cp up upb dn dnb hold late code5 code4 code3 code2 code1 code0 iref out VDD VSS
Rref iref VSS 10k
Bcp VSS out I = v(iref,VSS) / 100k
+ * (32*(v(code5,VSS) > 0.9) + 16*(v(code4,VSS) > 0.9) + 8*(v(code3,VSS) > 0.9)
+    + 4*(v(code2,VSS) > 0.9) + 2*(v(code1,VSS) > 0.9) + (v(code0,VSS) > 0.9))
+ * 0.5 * (1 - tanh((v(hold,VSS) - 0.9) / 0.05)) * 0.5 * (1 - tanh((v(late,VSS) - 0.9) / 0.05))
+ * 0.5 * (tanh((v(up,VSS) - 0.9) / 0.05) - tanh((v(dn,VSS) - 0.9) / 0.05))
.ends cp
