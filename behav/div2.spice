* div2 twin: a toggle flip-flop on rising ck (XSPICE, 30 ps clock to q), q starts low.
.subckt div2 ck q VDD VSS
Aadc [ck] [ckd] adcb
Aff one ckd NULL NULL qd qbd tff
Aone one hi
Adac [qd] [q] dacb
.model adcb adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p
.model tff d_tff clk_delay=30p set_delay=30p reset_delay=30p ic=0
.model hi d_pullup
.ends div2
