* refbuf twin: a clean comparator at VDD/2 with about 40 ps output edge (1 kOhm x 40 fF).
.subckt refbuf in out VDD VSS
Bcmp o1 VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(in,VSS) - 0.5*v(VDD,VSS)) / 0.02))
Ro o1 out 1k
Co out VSS 40f
.ends refbuf
