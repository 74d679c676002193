* vtoi twin: passes the control voltage on (nbias = vctrl, pbias = VDD - vctrl); en low: nbias 0, pbias VDD.
.subckt vtoi vctrl en nbias pbias VDD VSS
Bn nbias VSS V = v(vctrl,VSS) * 0.5 * (1 + tanh((v(en,VSS) - 0.9) / 0.05))
Bp pbias VSS V = v(VDD,VSS) - v(nbias,VSS)
.ends vtoi
