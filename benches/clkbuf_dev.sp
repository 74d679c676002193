clkbuf_dev: output buffer clkbuf into 150 fF, ideal input with 60 ps edges at 1.0 and 1.1 GHz
* cells: clkbuf

* six copies, own supply and load
* high time D x T: width D x T - 60 ps
.param tedge=60p
Vvr vr 0 {vdd}
.param per_f10=1.000000e-09
Vdd_f10 vdd_f10 0 {vdd}
Vin_f10 in_f10 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5*per_f10-tedge} {per_f10})
Xbuf_f10 in_f10 vdd_f10 out_f10 vdd_f10 0 clkbuf
Cload_f10 out_f10 0 150f
.param per_f11=9.090909e-10
Vdd_f11 vdd_f11 0 {vdd}
Vin_f11 in_f11 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5*per_f11-tedge} {per_f11})
Xbuf_f11 in_f11 vdd_f11 out_f11 vdd_f11 0 clkbuf
Cload_f11 out_f11 0 150f
.param per_f10d48=1.000000e-09
Vdd_f10d48 vdd_f10d48 0 {vdd}
Vin_f10d48 in_f10d48 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.48*per_f10d48-tedge} {per_f10d48})
Xbuf_f10d48 in_f10d48 vdd_f10d48 out_f10d48 vdd_f10d48 0 clkbuf
Cload_f10d48 out_f10d48 0 150f
.param per_f10d52=1.000000e-09
Vdd_f10d52 vdd_f10d52 0 {vdd}
Vin_f10d52 in_f10d52 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.52*per_f10d52-tedge} {per_f10d52})
Xbuf_f10d52 in_f10d52 vdd_f10d52 out_f10d52 vdd_f10d52 0 clkbuf
Cload_f10d52 out_f10d52 0 150f
.param per_f11d48=9.090909e-10
Vdd_f11d48 vdd_f11d48 0 {vdd}
Vin_f11d48 in_f11d48 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.48*per_f11d48-tedge} {per_f11d48})
Xbuf_f11d48 in_f11d48 vdd_f11d48 out_f11d48 vdd_f11d48 0 clkbuf
Cload_f11d48 out_f11d48 0 150f
.param per_f11d52=9.090909e-10
Vdd_f11d52 vdd_f11d52 0 {vdd}
Vin_f11d52 in_f11d52 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.52*per_f11d52-tedge} {per_f11d52})
Xbuf_f11d52 in_f11d52 vdd_f11d52 out_f11d52 vdd_f11d52 0 clkbuf
Cload_f11d52 out_f11d52 0 150f

.option method=trap
* 200 a cycle at 1.1 GHz
.tran 4.545p 60n 0 4.545p
.control
run
let vv = v(vr)[0]
let vh = 0.5*vv
let v2 = 0.2*vv
let v8 = 0.8*vv
* f10: input rise 57, 57.00 ns
meas tran tir_f10 when v(in_f10)=$&vh rise=57
meas tran tir0_f10 when v(in_f10)=$&vh rise=56
meas tran tif_f10 when v(in_f10)=$&vh fall=1 td=tir_f10
meas tran tof_f10 when v(out_f10)=$&vh fall=1 td=tir_f10
meas tran tof0_f10 when v(out_f10)=$&vh fall=1 td=tir0_f10
meas tran tor_f10 when v(out_f10)=$&vh rise=1 td=tif_f10
meas tran tor0_f10 when v(out_f10)=$&vh rise=1 td={tif_f10-1.000000e-9}
meas tran tr0_f10 when v(out_f10)=$&v2 rise=1 td=tif_f10
meas tran tr1_f10 when v(out_f10)=$&v8 rise=1 td=tif_f10
meas tran tf0_f10 when v(out_f10)=$&v8 fall=1 td=tir_f10
meas tran tf1_f10 when v(out_f10)=$&v2 fall=1 td=tir_f10
meas tran ia_f10 avg i(Vdd_f10) from=tir0_f10 to=tir_f10
meas tran vmax_f10 max v(out_f10) from=tir0_f10 to=tir_f10
meas tran vmin_f10 min v(out_f10) from=tir0_f10 to=tir_f10
meas tran qin_f10 integ i(Vin_f10) from={tir_f10-40p} to={tir_f10+60p}
* input charge, idle power
let cin_ff = -1e15*qin_f10/vv
let p_idle_mw = -1e3*i(Vdd_f10)[0]*vv
let per = tir_f10 - tir0_f10
let duty_in_pct_f10 = 100*(tif_f10 - tir_f10)/per
let duty_pct_f10 = 100*(tof_f10 - tor0_f10)/per
let delay_rise_in_ps_f10 = 1e12*(tof_f10 - tir_f10)
let delay_fall_in_ps_f10 = 1e12*(tor_f10 - tif_f10)
let rise_ps_f10 = 1e12*(tr1_f10 - tr0_f10)
let fall_ps_f10 = 1e12*(tf1_f10 - tf0_f10)
let power_mw_f10 = -1e3*ia_f10*vv
let settle_ps_f10 = 1e12*((tof_f10 - tof0_f10) - per)
let swing_v_f10 = vmax_f10 - vmin_f10
echo "duty_in_pct_f10 = $&duty_in_pct_f10"
echo "duty_pct_f10 = $&duty_pct_f10"
echo "delay_rise_in_ps_f10 = $&delay_rise_in_ps_f10"
echo "delay_fall_in_ps_f10 = $&delay_fall_in_ps_f10"
echo "rise_ps_f10 = $&rise_ps_f10"
echo "fall_ps_f10 = $&fall_ps_f10"
echo "power_mw_f10 = $&power_mw_f10"
echo "swing_v_f10 = $&swing_v_f10"
echo "settle_ps_f10 = $&settle_ps_f10"
echo "cin_ff = $&cin_ff"
echo "p_idle_mw = $&p_idle_mw"
* f11: input rise 62, 56.45 ns
meas tran tir_f11 when v(in_f11)=$&vh rise=62
meas tran tir0_f11 when v(in_f11)=$&vh rise=61
meas tran tif_f11 when v(in_f11)=$&vh fall=1 td=tir_f11
meas tran tof_f11 when v(out_f11)=$&vh fall=1 td=tir_f11
meas tran tof0_f11 when v(out_f11)=$&vh fall=1 td=tir0_f11
meas tran tor_f11 when v(out_f11)=$&vh rise=1 td=tif_f11
meas tran tor0_f11 when v(out_f11)=$&vh rise=1 td={tif_f11-0.909091e-9}
meas tran tr0_f11 when v(out_f11)=$&v2 rise=1 td=tif_f11
meas tran tr1_f11 when v(out_f11)=$&v8 rise=1 td=tif_f11
meas tran tf0_f11 when v(out_f11)=$&v8 fall=1 td=tir_f11
meas tran tf1_f11 when v(out_f11)=$&v2 fall=1 td=tir_f11
meas tran ia_f11 avg i(Vdd_f11) from=tir0_f11 to=tir_f11
meas tran vmax_f11 max v(out_f11) from=tir0_f11 to=tir_f11
meas tran vmin_f11 min v(out_f11) from=tir0_f11 to=tir_f11
let per = tir_f11 - tir0_f11
let duty_in_pct_f11 = 100*(tif_f11 - tir_f11)/per
let duty_pct_f11 = 100*(tof_f11 - tor0_f11)/per
let delay_rise_in_ps_f11 = 1e12*(tof_f11 - tir_f11)
let delay_fall_in_ps_f11 = 1e12*(tor_f11 - tif_f11)
let rise_ps_f11 = 1e12*(tr1_f11 - tr0_f11)
let fall_ps_f11 = 1e12*(tf1_f11 - tf0_f11)
let power_mw_f11 = -1e3*ia_f11*vv
let settle_ps_f11 = 1e12*((tof_f11 - tof0_f11) - per)
let swing_v_f11 = vmax_f11 - vmin_f11
echo "duty_in_pct_f11 = $&duty_in_pct_f11"
echo "duty_pct_f11 = $&duty_pct_f11"
echo "delay_rise_in_ps_f11 = $&delay_rise_in_ps_f11"
echo "delay_fall_in_ps_f11 = $&delay_fall_in_ps_f11"
echo "rise_ps_f11 = $&rise_ps_f11"
echo "fall_ps_f11 = $&fall_ps_f11"
echo "power_mw_f11 = $&power_mw_f11"
echo "swing_v_f11 = $&swing_v_f11"
echo "settle_ps_f11 = $&settle_ps_f11"
* f10d48: input rise 57, 57.00 ns
meas tran tir_f10d48 when v(in_f10d48)=$&vh rise=57
meas tran tir0_f10d48 when v(in_f10d48)=$&vh rise=56
meas tran tif_f10d48 when v(in_f10d48)=$&vh fall=1 td=tir_f10d48
meas tran tof_f10d48 when v(out_f10d48)=$&vh fall=1 td=tir_f10d48
meas tran tof0_f10d48 when v(out_f10d48)=$&vh fall=1 td=tir0_f10d48
meas tran tor_f10d48 when v(out_f10d48)=$&vh rise=1 td=tif_f10d48
meas tran tor0_f10d48 when v(out_f10d48)=$&vh rise=1 td={tif_f10d48-1.000000e-9}
meas tran tr0_f10d48 when v(out_f10d48)=$&v2 rise=1 td=tif_f10d48
meas tran tr1_f10d48 when v(out_f10d48)=$&v8 rise=1 td=tif_f10d48
meas tran tf0_f10d48 when v(out_f10d48)=$&v8 fall=1 td=tir_f10d48
meas tran tf1_f10d48 when v(out_f10d48)=$&v2 fall=1 td=tir_f10d48
meas tran ia_f10d48 avg i(Vdd_f10d48) from=tir0_f10d48 to=tir_f10d48
meas tran vmax_f10d48 max v(out_f10d48) from=tir0_f10d48 to=tir_f10d48
meas tran vmin_f10d48 min v(out_f10d48) from=tir0_f10d48 to=tir_f10d48
let per = tir_f10d48 - tir0_f10d48
let duty_in_pct_f10d48 = 100*(tif_f10d48 - tir_f10d48)/per
let duty_pct_f10d48 = 100*(tof_f10d48 - tor0_f10d48)/per
let delay_rise_in_ps_f10d48 = 1e12*(tof_f10d48 - tir_f10d48)
let delay_fall_in_ps_f10d48 = 1e12*(tor_f10d48 - tif_f10d48)
let rise_ps_f10d48 = 1e12*(tr1_f10d48 - tr0_f10d48)
let fall_ps_f10d48 = 1e12*(tf1_f10d48 - tf0_f10d48)
let power_mw_f10d48 = -1e3*ia_f10d48*vv
let settle_ps_f10d48 = 1e12*((tof_f10d48 - tof0_f10d48) - per)
let swing_v_f10d48 = vmax_f10d48 - vmin_f10d48
echo "duty_in_pct_f10d48 = $&duty_in_pct_f10d48"
echo "duty_pct_f10d48 = $&duty_pct_f10d48"
echo "delay_rise_in_ps_f10d48 = $&delay_rise_in_ps_f10d48"
echo "delay_fall_in_ps_f10d48 = $&delay_fall_in_ps_f10d48"
echo "rise_ps_f10d48 = $&rise_ps_f10d48"
echo "fall_ps_f10d48 = $&fall_ps_f10d48"
echo "power_mw_f10d48 = $&power_mw_f10d48"
echo "swing_v_f10d48 = $&swing_v_f10d48"
echo "settle_ps_f10d48 = $&settle_ps_f10d48"
* f10d52: input rise 57, 57.00 ns
meas tran tir_f10d52 when v(in_f10d52)=$&vh rise=57
meas tran tir0_f10d52 when v(in_f10d52)=$&vh rise=56
meas tran tif_f10d52 when v(in_f10d52)=$&vh fall=1 td=tir_f10d52
meas tran tof_f10d52 when v(out_f10d52)=$&vh fall=1 td=tir_f10d52
meas tran tof0_f10d52 when v(out_f10d52)=$&vh fall=1 td=tir0_f10d52
meas tran tor_f10d52 when v(out_f10d52)=$&vh rise=1 td=tif_f10d52
meas tran tor0_f10d52 when v(out_f10d52)=$&vh rise=1 td={tif_f10d52-1.000000e-9}
meas tran tr0_f10d52 when v(out_f10d52)=$&v2 rise=1 td=tif_f10d52
meas tran tr1_f10d52 when v(out_f10d52)=$&v8 rise=1 td=tif_f10d52
meas tran tf0_f10d52 when v(out_f10d52)=$&v8 fall=1 td=tir_f10d52
meas tran tf1_f10d52 when v(out_f10d52)=$&v2 fall=1 td=tir_f10d52
meas tran ia_f10d52 avg i(Vdd_f10d52) from=tir0_f10d52 to=tir_f10d52
meas tran vmax_f10d52 max v(out_f10d52) from=tir0_f10d52 to=tir_f10d52
meas tran vmin_f10d52 min v(out_f10d52) from=tir0_f10d52 to=tir_f10d52
let per = tir_f10d52 - tir0_f10d52
let duty_in_pct_f10d52 = 100*(tif_f10d52 - tir_f10d52)/per
let duty_pct_f10d52 = 100*(tof_f10d52 - tor0_f10d52)/per
let delay_rise_in_ps_f10d52 = 1e12*(tof_f10d52 - tir_f10d52)
let delay_fall_in_ps_f10d52 = 1e12*(tor_f10d52 - tif_f10d52)
let rise_ps_f10d52 = 1e12*(tr1_f10d52 - tr0_f10d52)
let fall_ps_f10d52 = 1e12*(tf1_f10d52 - tf0_f10d52)
let power_mw_f10d52 = -1e3*ia_f10d52*vv
let settle_ps_f10d52 = 1e12*((tof_f10d52 - tof0_f10d52) - per)
let swing_v_f10d52 = vmax_f10d52 - vmin_f10d52
echo "duty_in_pct_f10d52 = $&duty_in_pct_f10d52"
echo "duty_pct_f10d52 = $&duty_pct_f10d52"
echo "delay_rise_in_ps_f10d52 = $&delay_rise_in_ps_f10d52"
echo "delay_fall_in_ps_f10d52 = $&delay_fall_in_ps_f10d52"
echo "rise_ps_f10d52 = $&rise_ps_f10d52"
echo "fall_ps_f10d52 = $&fall_ps_f10d52"
echo "power_mw_f10d52 = $&power_mw_f10d52"
echo "swing_v_f10d52 = $&swing_v_f10d52"
echo "settle_ps_f10d52 = $&settle_ps_f10d52"
* f11d48: input rise 62, 56.45 ns
meas tran tir_f11d48 when v(in_f11d48)=$&vh rise=62
meas tran tir0_f11d48 when v(in_f11d48)=$&vh rise=61
meas tran tif_f11d48 when v(in_f11d48)=$&vh fall=1 td=tir_f11d48
meas tran tof_f11d48 when v(out_f11d48)=$&vh fall=1 td=tir_f11d48
meas tran tof0_f11d48 when v(out_f11d48)=$&vh fall=1 td=tir0_f11d48
meas tran tor_f11d48 when v(out_f11d48)=$&vh rise=1 td=tif_f11d48
meas tran tor0_f11d48 when v(out_f11d48)=$&vh rise=1 td={tif_f11d48-0.909091e-9}
meas tran tr0_f11d48 when v(out_f11d48)=$&v2 rise=1 td=tif_f11d48
meas tran tr1_f11d48 when v(out_f11d48)=$&v8 rise=1 td=tif_f11d48
meas tran tf0_f11d48 when v(out_f11d48)=$&v8 fall=1 td=tir_f11d48
meas tran tf1_f11d48 when v(out_f11d48)=$&v2 fall=1 td=tir_f11d48
meas tran ia_f11d48 avg i(Vdd_f11d48) from=tir0_f11d48 to=tir_f11d48
meas tran vmax_f11d48 max v(out_f11d48) from=tir0_f11d48 to=tir_f11d48
meas tran vmin_f11d48 min v(out_f11d48) from=tir0_f11d48 to=tir_f11d48
let per = tir_f11d48 - tir0_f11d48
let duty_in_pct_f11d48 = 100*(tif_f11d48 - tir_f11d48)/per
let duty_pct_f11d48 = 100*(tof_f11d48 - tor0_f11d48)/per
let delay_rise_in_ps_f11d48 = 1e12*(tof_f11d48 - tir_f11d48)
let delay_fall_in_ps_f11d48 = 1e12*(tor_f11d48 - tif_f11d48)
let rise_ps_f11d48 = 1e12*(tr1_f11d48 - tr0_f11d48)
let fall_ps_f11d48 = 1e12*(tf1_f11d48 - tf0_f11d48)
let power_mw_f11d48 = -1e3*ia_f11d48*vv
let settle_ps_f11d48 = 1e12*((tof_f11d48 - tof0_f11d48) - per)
let swing_v_f11d48 = vmax_f11d48 - vmin_f11d48
echo "duty_in_pct_f11d48 = $&duty_in_pct_f11d48"
echo "duty_pct_f11d48 = $&duty_pct_f11d48"
echo "delay_rise_in_ps_f11d48 = $&delay_rise_in_ps_f11d48"
echo "delay_fall_in_ps_f11d48 = $&delay_fall_in_ps_f11d48"
echo "rise_ps_f11d48 = $&rise_ps_f11d48"
echo "fall_ps_f11d48 = $&fall_ps_f11d48"
echo "power_mw_f11d48 = $&power_mw_f11d48"
echo "swing_v_f11d48 = $&swing_v_f11d48"
echo "settle_ps_f11d48 = $&settle_ps_f11d48"
* f11d52: input rise 62, 56.45 ns
meas tran tir_f11d52 when v(in_f11d52)=$&vh rise=62
meas tran tir0_f11d52 when v(in_f11d52)=$&vh rise=61
meas tran tif_f11d52 when v(in_f11d52)=$&vh fall=1 td=tir_f11d52
meas tran tof_f11d52 when v(out_f11d52)=$&vh fall=1 td=tir_f11d52
meas tran tof0_f11d52 when v(out_f11d52)=$&vh fall=1 td=tir0_f11d52
meas tran tor_f11d52 when v(out_f11d52)=$&vh rise=1 td=tif_f11d52
meas tran tor0_f11d52 when v(out_f11d52)=$&vh rise=1 td={tif_f11d52-0.909091e-9}
meas tran tr0_f11d52 when v(out_f11d52)=$&v2 rise=1 td=tif_f11d52
meas tran tr1_f11d52 when v(out_f11d52)=$&v8 rise=1 td=tif_f11d52
meas tran tf0_f11d52 when v(out_f11d52)=$&v8 fall=1 td=tir_f11d52
meas tran tf1_f11d52 when v(out_f11d52)=$&v2 fall=1 td=tir_f11d52
meas tran ia_f11d52 avg i(Vdd_f11d52) from=tir0_f11d52 to=tir_f11d52
meas tran vmax_f11d52 max v(out_f11d52) from=tir0_f11d52 to=tir_f11d52
meas tran vmin_f11d52 min v(out_f11d52) from=tir0_f11d52 to=tir_f11d52
let per = tir_f11d52 - tir0_f11d52
let duty_in_pct_f11d52 = 100*(tif_f11d52 - tir_f11d52)/per
let duty_pct_f11d52 = 100*(tof_f11d52 - tor0_f11d52)/per
let delay_rise_in_ps_f11d52 = 1e12*(tof_f11d52 - tir_f11d52)
let delay_fall_in_ps_f11d52 = 1e12*(tor_f11d52 - tif_f11d52)
let rise_ps_f11d52 = 1e12*(tr1_f11d52 - tr0_f11d52)
let fall_ps_f11d52 = 1e12*(tf1_f11d52 - tf0_f11d52)
let power_mw_f11d52 = -1e3*ia_f11d52*vv
let settle_ps_f11d52 = 1e12*((tof_f11d52 - tof0_f11d52) - per)
let swing_v_f11d52 = vmax_f11d52 - vmin_f11d52
echo "duty_in_pct_f11d52 = $&duty_in_pct_f11d52"
echo "duty_pct_f11d52 = $&duty_pct_f11d52"
echo "delay_rise_in_ps_f11d52 = $&delay_rise_in_ps_f11d52"
echo "delay_fall_in_ps_f11d52 = $&delay_fall_in_ps_f11d52"
echo "rise_ps_f11d52 = $&rise_ps_f11d52"
echo "fall_ps_f11d52 = $&fall_ps_f11d52"
echo "power_mw_f11d52 = $&power_mw_f11d52"
echo "swing_v_f11d52 = $&swing_v_f11d52"
echo "settle_ps_f11d52 = $&settle_ps_f11d52"
.endc
.end
