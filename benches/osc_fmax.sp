osc_fmax: the ring's top frequency, band 0 at vctrl = VDD - 0.5 V (vtoi + vco), one transient
* cells: vtoi vco
* The fastest band at the top of the control window, the point that the coverage row band_high reads:
* one transient from power-up (VDD and en ramp from 0 in 2 ns: the ring must start by itself), 45 ns
* to settle, then 3 periods of ck timed at VDD/2. Load, step and timing as the tuning-curve deck's
* (benches/osc.sp) point f_b0_v6_ghz, whose power-up point this is. Step 10 ps: 50 a cycle up to 2 GHz.
.option method=trap
Vdd VDD 0 PWL(0 0 2n {vdd})
Vddb VDDB 0 PWL(0 0 2n {vdd})
Ven en 0 PWL(0 0 2n {vdd})
Vc vctrl 0 {vdd-0.5}
* band 0: every band switch open
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0
Vh vh 0 {vdd/2}
Xb vctrl en nbias pbias VDDB 0 vtoi
Xo nbias pbias band3 band2 band1 band0 en ck VDD 0 vco
* level above: ck drives the divider's TSPC input and clkbuf's AC-coupled input plus 10 fF of wire;
* 10 fF of wire on each bias line between the blocks
Cl ck 0 25f
Cwn nbias 0 10f
Cwp pbias 0 10f
.control
op
let vhalf = v(vh)
set vhs = "$&vhalf"
save v(ck)
tran 10p 58n 0 10p
meas tran tp trig v(ck) val=$vhs td=45n rise=1 targ v(ck) val=$vhs td=45n rise=4
* a ring that does not run leaves no tp: fmax_ghz gets no number and ngspice reports an error
let fmax = 3/tp/1e9
echo fmax_ghz = $&fmax
.endc
.end
