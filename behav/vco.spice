* vco twin: f = 1.35 GHz / (1 + 0.06 band) x (1 + 0.25 /V x (nbias - 0.9 V)); band 0 fastest.
* The phase in cycles integrates on a 1 F capacitor; ck is the sign of its sine with 20 ps edges.
.subckt vco nbias pbias band3 band2 band1 band0 en ck VDD VSS
Bf VSS ph I = 0.5 * (1 + tanh((v(en,VSS) - 0.9) / 0.05)) * 1.35e9 / (1 + 0.06 *
+ (8*(v(band3,VSS) > 0.9) + 4*(v(band2,VSS) > 0.9) + 2*(v(band1,VSS) > 0.9) + (v(band0,VSS) > 0.9)))
+ * (1 + 0.25 * (v(nbias,VSS) - 0.9))
Cph ph VSS 1
Rph ph VSS 1e15
Bck o1 VSS V = v(VDD,VSS) * 0.5 * (1 + tanh(sin(6.283185307 * v(ph,VSS)) / 0.1))
Rck o1 ck 100
Cck ck VSS 100f
.ends vco
