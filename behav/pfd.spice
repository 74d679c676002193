* pfd twin: tri-state PFD on rising ref and fdiv, reset (both up, or rst) after 200 ps; win from each
* input delayed 300 ps sampling the other side's pump pulse; late: fdiv delayed 1.5 ns samples dn, set with
* arm high, held until clr. XSPICE with explicit delays; bridges at the ports.
.subckt pfd ref fdiv rst arm clr up upb dn dnb win late VDD VSS
Aadc [ref fdiv rst arm clr] [rd fd rsd ad cd] adcb
Aup one rd NULL rint upd upbd dff
Adn one fd NULL rint dnd dnbd dff
Aboth [upd dnd] both and1
Arint [both rsd] rint ordly
* lock window: flags sampled 300 ps after each edge
Ard rd rd3 dly300
Afd fd fd3 dly300
Afu upd rd3 NULL NULL fu fub dff
Afdn dnd fd3 NULL NULL fdn fdnb dff
Anw [fu fdn] wind nor1
* late guard
Afd15 fd fd15 dly1500
Adarm [dnd ad] dnarm and1
Alset [dnarm lated] lnext or1
Alate lnext fd15 NULL cd lated lateb dff
Adac [upd upbd dnd dnbd wind lated] [up upb dn dnb win late] dacb
Aone one hi
.model adcb adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p
.model and1 d_and rise_delay=10p fall_delay=10p
.model or1 d_or rise_delay=10p fall_delay=10p
.model nor1 d_nor rise_delay=10p fall_delay=10p
.model ordly d_or rise_delay=170p fall_delay=10p
.model dly300 d_buffer rise_delay=300p fall_delay=300p
.model dly1500 d_buffer rise_delay=1500p fall_delay=1500p
.model dff d_dff clk_delay=20p set_delay=20p reset_delay=20p ic=0
.model hi d_pullup
.ends pfd
