* div23 twin: modular 2/3 cell as a three-state machine on rising fi (XSPICE, 30 ps clock to q).
* States A (fo = 1), B (fo = 0, c = 0), C (fo = 0, c = 1, the swallowed cycle):
*   fo' = !fo & (c | !(p & mi)),  c' = !fo & !c & p & mi,  mo = mi & !fo & !c.
* rst high holds state B. mo is high for one fi period in each of the cell's cycles that mi enables.
.subckt div23 fi mi p rst fo mo VDD VSS
Aadc [fi mi p rst] [fid mid pd rstd] adcb
* swallow enable and next-state logic
Apm [pd mid] pm and1
Anpm pm npm inv1
Ac1 [cd npm] t1 or1
Anfo fod nfo inv1
Afon [nfo t1] fon and1
Anc cd nc inv1
Acn [nfo nc pm] cn and1
Amo [mid nfo nc] mod and1
Affo fon fid NULL rstd fod fodb dff
Affc cn fid NULL rstd cd cdb dff
Adac [fod mod] [fo mo] dacb
.model adcb adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p
.model and1 d_and rise_delay=10p fall_delay=10p
.model or1 d_or rise_delay=10p fall_delay=10p
.model inv1 d_inverter rise_delay=5p fall_delay=5p
.model dff d_dff clk_delay=30p set_delay=30p reset_delay=30p ic=0
.ends div23
