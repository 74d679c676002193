vtoi_cut: the V-to-I's copy into nbias against an uncut copy over the window, and its standby current
* cells: vtoi
* design deck (shared design review, K2): run by `make vtoi-cut CORNER=C [AT_TEMP=T AT_VDD=V]`
Vd VDD 0 {vdd}
Ven en 0 {vdd}
Vc vctrl 0 0.9
Xv vctrl en nbias pbias VDD 0 vtoi
* ideal reference: the same copy device (XMPm) with no switch, straight into the same diode (XMNd),
* its gate on the cell's own pbias and its own supply, so that Vd carries the cell alone
Vdr VDDR 0 {vdd}
XMr nr pbias VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XNr nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.875 l=0.3 ad=0.5438 as=0.5438 pd=4.33 ps=4.33 m=4 mult=4
.control
save all @m.xv.xmnd.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnr.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xv.xmpm.msky130_fd_pr__pfet_01v8_lvt[id]
* window 0.5 V to VDD - 0.5 V, 13 points
op
let vtop = v(vdd) - 0.5
let vstep = (vtop - 0.5)/12
let vstop = vtop + vstep/2
dc Vc 0.5 $&vstop $&vstep
* the copy's current into nbias (the diode's current) against the reference's
let icut = @m.xv.xmnd.msky130_fd_pr__nfet_01v8_lvt[id]
let iref = @m.xnr.msky130_fd_pr__nfet_01v8_lvt[id]
let err = 100*(icut/iref - 1)
let npt = length(err)
let last = npt - 1
let vlast = vctrl[last]
let errabs = abs(err)
let errmax = vecmax(errabs)
let errlo = err[0]
let errhi = err[last]
let ilo = icut[0]*1e6
let ihi = icut[last]*1e6
* the cut's drop and the nbias shift
let drop = 1000*(v(xv.nm) - v(nbias))
let dropmax = vecmax(drop)
let dnb = abs(1000*(v(nbias) - v(nr)))
let dnbmax = vecmax(dnb)
echo "cut_points = $&npt"
echo "cut_vctrl_top_v = $&vlast"
echo "cut_err_max_pct = $&errmax"
echo "cut_err_lo_pct = $&errlo"
echo "cut_err_hi_pct = $&errhi"
echo "cut_icopy_lo_ua = $&ilo"
echo "cut_icopy_hi_ua = $&ihi"
echo "cut_drop_max_mv = $&dropmax"
echo "cut_nbias_shift_max_mv = $&dnbmax"
* standby: en low, vctrl mid-window
alter Ven dc = 0
alter Vc dc = 0.9
op
let ivtoi = -i(vd)*1e9
let icopy = abs(@m.xv.xmpm.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let inb = 1000*v(nbias)
echo "standby_copy_na = $&icopy"
echo "standby_vtoi_na = $&ivtoi"
echo "standby_nbias_mv = $&inb"
.endc
.end
