div_fmax: the divider alone, ck stepped up from low: the last ck frequency at which every divided period from reset is 2M ck periods at M = 9, 10, 11
* cells: div2 div23
* top: divider
* the level above, relative to this folder
.include ../top/divider.spice
.option method=trap klu
Vdd VDD 0 {vdd}
* the ring's node: a slow edge, a sixth of the period each way (set by alter)
Vn n1 0 pulse(0 {vdd} 0.2n 0.16n 0.16n 0.34n 1n)
* ck through an inverter pair of the ring's first buffer's sizes (cells/vco.spice, XMb1p/XMb1n and XMb2p/XMb2n)
XMa1p nb n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as XMb1p
XMa1n nb n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ as XMb1n (its park footer left out: en is high)
XMa2p ck nb VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ as XMb2p, which drives ck in the ring
XMa2n ck nb VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as XMb2n
Vss VSS 0 0
* ck's other load: clkbuf's input and the route (the osc bench's 25 fF less the divider's own gates)
Cl_ck ck 0 15f
* reset: high for the first 3 ck periods, then released (set by alter)
Vrst rst 0 pulse({vdd} 0 6n 50p 50p 1 2)
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
X1 ck p2 p1 p0 rst VDD fdiv fcnt VDD VSS divider
* loads: the PFD and the logic
Cl_fdiv fdiv 0 10f
Cl_fcnt fcnt 0 10f
.control
set noaskquit
* the state lives in shell variables: vectors die with their plot
op
let vd = v(vdd)
set vds = $&vd
let vh = 0.5*vd
set vhs = $&vh
* steps of 1 GHz from 0.5 GHz up to the first failure, then 200 MHz and last 40 MHz steps up from the last pass
set f = 0.5e9
set df = 1000e6
set flast = 0
set fine = 0
set nrun = 0
set going = 1
while $going = 1
  set ok = 1
  foreach mm 11 10 9
    if $ok = 1
      let mb = $mm - 8
      let v0 = (mb - 2*floor(mb/2))*$vds
      let v1 = (floor(mb/2) - 2*floor(mb/4))*$vds
      let v2 = (floor(mb/4) - 2*floor(mb/8))*$vds
      alter vp0 dc = $&v0
      alter vp1 dc = $&v1
      alter vp2 dc = $&v2
      let per = 1/$f
      let tr = per/6
      let pw = per/2 - tr
      alter @vn[pulse] = [ 0 $vds 0.2e-9 $&tr $&tr $&pw $&per ]
      let trel = 3*per + 0.05e-9
      set trels = $&trel
      alter @vrst[pulse] = [ $vds 0 $&trel 50e-12 50e-12 1 2 ]
      * the first edge within 2M + 2 periods of the release, then three divided periods
      let tstop = trel + (8*$mm + 3)*per
      let tstep = per/50
      save v(fdiv)
      tran $&tstep $&tstop 0 $&tstep
      let n = $nrun + 1
      set nrun = $&n
      let tp = -1
      let k = 1
      while k <= 4
        let te = -1
        meas tran te when v(fdiv)=$vhs rise=$&k td=$trels
        if te < 0
          set ok = 0
        end
        if k > 1
          let nck = (te - tp)*$f
          if abs(nck - 2*$mm) > 0.5
            set ok = 0
          end
        end
        let tp = te
        let k = k + 1
      end
      destroy all
    end
  end
  if $ok = 1
    set flast = $f
  else
    let lvl = $fine + 1
    set fine = $&lvl
    set f = $flast
    let dfn = $df/5
    set df = $&dfn
    if $fine > 2
      set going = 0
    end
    * a failure at the lowest step: no pass to step from
    if $flast = 0
      set going = 0
    end
  end
  let fn = $f + $df
  set f = $&fn
  if $f > 8.0e9
    set going = 0
  end
end
let fmax = $flast/1e9
echo "div_runs = $nrun"
echo "fmax_ghz = $&fmax"
.endc
.end
