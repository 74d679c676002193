* clkbuf twin: a non-inverting comparator at VDD/2, 30 ps output edge, passing the input's duty cycle;
* en low (under VDD/2) parks the output low, as the cell does.
.subckt clkbuf in en out VDD VSS
Bcmp o1 VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(in,VSS) - 0.5*v(VDD,VSS)) / 0.02)) * 0.5 * (1 + tanh((v(en,VSS) - 0.5*v(VDD,VSS)) / 0.02))
Ro o1 out 100
Co out VSS 300f
.ends clkbuf
