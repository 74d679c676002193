* div2 twin: a toggle flip-flop on rising ck (XSPICE, 30 ps clock to q), q starts low.
* en low (standby) gates ck off and resets the flip-flop: q low, as the transistor cell's standby hold
* (qb held high) leaves it. The gate's 1 ps and the flip-flop's 29 ps keep 30 ps from ck to q.
.subckt div2 ck en q VDD VSS
Aadc [ck en] [ckd end] adcb
Ackg [ckd end] ckg and1
Aenb end enbd inv1
Aff one ckg NULL enbd qd qbd tff
Aone one hi
Adac [qd] [q] dacb
.model adcb adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p
.model and1 d_and rise_delay=1p fall_delay=1p
.model inv1 d_inverter rise_delay=5p fall_delay=5p
.model tff d_tff clk_delay=29p set_delay=30p reset_delay=30p ic=0
.model hi d_pullup
.ends div2
