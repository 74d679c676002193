osc_fmax: the ring's top frequency, band 0 at vctrl = VDD - 0.5 V (vtoi + vco), one transient
* cells: vtoi vco
.option method=trap
Vdd VDD 0 PWL(0 0 2n {vdd})
Vddb VDDB 0 PWL(0 0 2n {vdd})
Ven en 0 PWL(0 0 2n {vdd})
Vc vctrl 0 {vdd-0.5}
* band 0: switches open
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vb3 band3 0 0
Vh vh 0 {vdd/2}
Xb vctrl en nbias pbias VDDB 0 vtoi
Xo nbias pbias band3 band2 band1 band0 en ck VDD 0 vco
* level above: divider, clkbuf, wires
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
* no oscillation: no tp, an error
let fmax = 3/tp/1e9
echo fmax_ghz = $&fmax
.endc
.end
