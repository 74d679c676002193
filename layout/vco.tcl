# vco layout: ring, MIM band banks, switches and first buffer

# ---------------------------------------------------------------- sizes
# ring stage, fingers
set ps_w 220;   set ps_l 0.35; set ps_nf 4   ;# XMps*: PMOS starving (pfet_01v8_lvt), bias: gates contacted on one end
set pi_w 30;    set pi_l 0.35; set pi_nf 2   ;# XMpi*: inverter PMOS (pfet_01v8_lvt), gates contacted on both ends
set ni_w 16;    set ni_l 0.3;  set ni_nf 1   ;# XMni*: inverter NMOS (nfet_01v8_lvt), gate contacted on both ends
set ns_w 82.5;  set ns_l 0.3;  set ns_nf 2   ;# XMns*: NMOS starving (nfet_01v8_lvt), bias: gates contacted on one end
# band bank per ring node
set mim_w 2.52; set mim_l 2.52
set cap_units {1 2 4 8}
set cap_cols {1 1 1 1}                       ;# columns of units per bit (a bit is nx columns x units/nx rows)
set bank_lo {0 1}                            ;# bits beside the NMOS row (under the ring channel)
set bank_hi {2 3}                            ;# bits beside the PMOS row (over the ring channel)
set sw_w {0.95 1.9 3.8 7.6};  set sw_l 0.15   ;# XMs<node><bit> (nfet_01v8), total width
set sw_nf {1 1 1 1}                          ;# their fingers (1 or 2)
# start and first buffer
set pu_w 0.42;  set pu_l 0.15                ;# XMpu  (pfet_01v8)
set b1p_w 1.7;  set b1n_w 1.04; set b1e_w 3.12; set b1q_w 0.42   ;# XMb1p XMb1n XMb1e XMb1q
set b2p_w 8.4;  set b2n_w 3.2                  ;# XMb2p XMb2n
set buf_l 0.15

# ---------------------------------------------------------------- drawing helpers (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set TOP vco

# ---------------------------------------------------------------- the cell
if {[catch {
# run folder and output
set root [file dirname [file dirname [file normalize [info script]]]]
begin $root

# finger widths
set ps_wf [expr {$ps_w / double($ps_nf)}]; set pi_wf [expr {$pi_w / double($pi_nf)}]
set ni_wf [expr {$ni_w / double($ni_nf)}]; set ns_wf [expr {$ns_w / double($ns_nf)}]

# ---- MIM cells, one per bit
set fh [expr {$mim_l + 0.4}]           ;# a unit's bottom plate height
set mdy [expr {$fh + 1.2}]             ;# unit pitch in a column
# one unit, as a probe
load mim_probe -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $mim_w l $mim_l]]
set fb [cellname property mim_probe FIXED_BBOX]
select top cell
set bb [box values]
# cap centre and unit width
set ccl [expr {([lindex $fb 0] + [lindex $fb 2]) * 0.0025 - [lindex $bb 0] * 0.005}]
set pw [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}]
load vco -silent
cellname delete mim_probe
foreach b {0 1 2 3} {
    set u [lindex $cap_units $b]; set nx [lindex $cap_cols $b]; set ny [expr {$u / $nx}]
    if {$nx * $ny != $u} { error "bit $b: $u units do not fill $nx columns" }
    set cell [string map {. p} "mim_w${mim_w}_l${mim_l}_${nx}x$ny"]
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $mim_w l $mim_l nx $nx ny $ny]]
    save $cell
    select top cell
    set bb [box values]
    set MC($b,cell) $cell; set MC($b,n) $ny; set MC($b,nx) $nx
    set MC($b,x0) [expr {[lindex $bb 0] * 0.005}]; set MC($b,x1) [expr {[lindex $bb 2] * 0.005}]
    # column 0 centre and pitch
    set MC($b,ccx) [expr {$MC($b,x0) + $ccl}]
    set MC($b,dx) [expr {$nx > 1 ? ($MC($b,x1) - $MC($b,x0) - $pw) / ($nx - 1) : 0}]
    set MC($b,y0) [expr {[lindex $bb 1] * 0.005}]; set MC($b,y1) [expr {[lindex $bb 3] * 0.005}]
    load vco -silent
}

# ---- vertical plan (um, bottom up)
set y_vssr 1.0                          ;# VSS rail (m2, 1.2 wide)
set y_band {}                           ;# the lower bank's band tracks (m2)
foreach b $bank_lo { lappend y_band [expr {2.4 + 0.8 * [llength $y_band]}] }
set y_nb0 [expr {max(6.2, [lindex $y_band end] + 1.4)}]   ;# nbias channel: VSS, nbias, VSS (m2), VSS m3 cover
set y_nbias [expr {$y_nb0 + 0.8}]
set y_nb2 [expr {$y_nb0 + 1.6}]
set y_nrb [expr {$y_nb2 + 1.0}]         ;# ns rings' bottom side
set rb_ns [ringbox nl $ns_wf $ns_l $ns_nf bot lr]
set y_nrt [expr {$y_nrb + [lindex $rb_ns 3] - [lindex $rb_ns 1]}]   ;# NMOS row top (ring tops)
set y_c0 [expr {$y_nrt + 1.2}]          ;# ring channel: VSS n1 VSS n2 VSS n3 VSS (m2)
set chp 1.2                             ;# channel pitch: 0.3 um tracks, 0.9 um apart
for {set i 0} {$i < 7} {incr i} { set y_ch($i) [expr {$y_c0 + $chp*$i}] }
set y_trk(1) $y_ch(1); set y_trk(2) $y_ch(3); set y_trk(3) $y_ch(5)
set y_pb [expr {$y_ch(6) + 1.2}]        ;# PMOS row bottom (ring bottoms)
set rb_ps [ringbox pl $ps_wf $ps_l $ps_nf top lr]
set y_prt [expr {$y_pb + [lindex $rb_ps 3] - [lindex $rb_ps 1]}]    ;# ps ring top
set y_pp0 [expr {$y_prt + 1.0}]         ;# pbias channel: VDD, pbias (m2), then the VDD rail
set y_pbias [expr {$y_pp0 + 0.8}]
set y_vddr [expr {$y_pp0 + 2.0}]        ;# VDD rail (m2, 1.2 wide)
set y_bandhi {}                         ;# the upper bank's band tracks (m2), over the VDD rail
foreach b $bank_hi { lappend y_bandhi [expr {$y_vddr + 1.4 + 0.8 * [llength $y_bandhi]}] }
set y_vsst [expr {[lindex [concat $y_vddr $y_bandhi] end] + 1.4}]  ;# upper VSS rail (m2, 1.2 wide)
set y_top [expr {$y_vsst + 0.8}]
# bank placement and switch rows
set y_tbar(lo) [expr {$y_nrt - 0.4}]    ;# m4 bars joining the banks' top plates (0.8 wide)
set y_tbar(hi) [expr {$y_pb + 0.4}]
set swh {}
foreach b {0 1 2 3} {
    set hi [expr {[lsearch $bank_hi $b] >= 0}]
    set nf [lindex $sw_nf $b]
    set rb [ringbox n [expr {[lindex $sw_w $b] / double($nf)}] $sw_l $nf [expr {$nf > 1 ? "both" : ($hi ? "top" : "bot")}] lr]
    set h_sw [expr {[lindex $rb 3] - [lindex $rb 1]}]
    set MC($b,hi) $hi
    set MC($b,h) [expr {($MC($b,n) - 1) * $mdy + $fh}]          ;# plates' height
    if {!$hi} {
        set pt [expr {$y_tbar(lo) - 1.3}]                         ;# top of the top plates' rims
        set MC($b,pbot) [expr {$pt - $MC($b,h)}]                  ;# bottom of the lowest plates
        set MC($b,lead) [expr {$MC($b,pbot) - 1.0}]               ;# via2 from the switch's drain to the lead
        set MC($b,swr) [expr {$MC($b,pbot) - 1.6 - $h_sw}]        ;# switch ring's bottom
        if {$MC($b,swr) < $y_nb2 + 1.0} { error "bit $b: bank and switch taller than the NMOS row; use more columns (cap_cols)" }
    } else {
        set MC($b,pbot) [expr {$y_tbar(hi) + 1.3}]
        set pt [expr {$MC($b,pbot) + $MC($b,h)}]
        set MC($b,lead) [expr {$pt + 1.0}]
        set MC($b,swr) [expr {$pt + 1.6}]                         ;# switch ring's bottom
        if {$MC($b,swr) + $h_sw > $y_prt} { error "bit $b: bank and switch taller than the PMOS row; use more columns (cap_cols)" }
    }
    set MC($b,oy) [expr {$MC($b,pbot) + $fh / 2.0 + ($MC($b,n) - 1) / 2.0 * $mdy}]
    set MC($b,ptop) [expr {$MC($b,pbot) + $MC($b,h)}]
}

# ---- buffer column
set x_trb 0.6                           ;# buffer column's VSS (low) and VDD (high) trunks
set x_ck 1.6
set y_bt [expr {$y_pb + 16.0}]          ;# buffer PMOS ring tops
dev b2p p $b2p_w $buf_l 1 bot lr l 2.3 top $y_bt
dev b1q p $b1q_w $buf_l 1 bot lr l [expr {$D(b2p,rx1) + 0.6}] top $y_bt
dev b1p p $b1p_w $buf_l 1 bot lr l [expr {$D(b1q,rx1) + 0.6}] top $y_bt
dev pu  p $pu_w  $pu_l  1 bot lr l [expr {$D(b1p,rx1) + 0.6}] top $y_bt
set x_nb $D(b2p,cx); set x_n1 $D(b1p,cx); set x_en $D(pu,cx)
set rb_b2n [ringbox n $b2n_w $buf_l 1 top lr]
set y_bb [expr {$y_c0 - 1.2 - ([lindex $rb_b2n 3] - [lindex $rb_b2n 1])}]   ;# buffer NMOS ring bottoms
dev b2n n $b2n_w $buf_l 1 top lr c $x_nb bot $y_bb
dev b1n n $b1n_w $buf_l 1 top lr c $x_n1 bot $y_bb
dev b1e n $b1e_w $buf_l 1 top lr c $x_en bot $y_bb
set X1 [expr {$D(pu,rx1) + 1.4}]        ;# stage 1 column's left side

# buffer NMOS
tie b2n 1 r [sy b2n 0.5]; tie b1e 1 r [sy b1e 0.5]
set y1 [sy b2n 0.5]; V1 [sx b2n 0] $y1; H2 $x_ck [sx b2n 0] $y1; V2 $x_ck $y1                ;# ck
set y1 [sy b1n 0.0]; V1 [sx b1n 0] $y1; H2 $x_nb [sx b1n 0] $y1; V2 $x_nb $y1                ;# nb
set y1 [sy b1n 1.0]; V1 [sx b1n 1] $y1; V1 [sx b1e 0] $y1; H2 [sx b1n 1] [sx b1e 0] $y1       ;# xb
foreach {n x} [list b2n $x_nb b1n $x_n1 b1e $x_en] {
    set gy [gbar $n top]; V1 $x $gy; R m2 [expr {$x-0.16}] $gy [expr {$x+0.16}] [expr {$gy+0.55}]; V2 $x [expr {$gy+0.55}]
}
set y_bs [expr {$y_bb + 0.25}]
H2 $x_trb $D(b1e,rx1) $y_bs; V2 $x_trb $y_bs
foreach n {b2n b1n b1e} { V1 $D($n,rx0) $y_bs; V1 $D($n,rx1) $y_bs }
V3L $x_trb [expr {$y_vssr - 0.6}] [expr {$y_bs + 0.2}] 0.8                                    ;# buffer VSS trunk
V2 $x_trb $y_vssr
# buffer PMOS
foreach n {b2p b1q b1p pu} { tie $n 1 r [sy $n 0.5] }
set y_a [sy b1q 0.5]
V1 [sx b1q 0] $y_a; H2 $x_nb [sx b1q 0] $y_a; V2 $x_nb $y_a                                  ;# nb (b1q)
set y_cc [g5 [expr {$y_a - 1.24}]]
V1 [sx b1p 0] $y_cc; H2 $x_nb [sx b1p 0] $y_cc; V2 $x_nb $y_cc                               ;# nb (b1p)
V1 [sx pu 0] $y_a; H2 $x_n1 [sx pu 0] $y_a; V2 $x_n1 $y_a                                    ;# n1 (pu)
set y1 [sy b2p 0.5]; V1 [sx b2p 0] $y1; H2 $x_ck [sx b2p 0] $y1; V2 $x_ck $y1                ;# ck
foreach {n x} [list b2p $x_nb b1p $x_n1 pu $x_en] {
    set gy [gbar $n bot]; V1 $x $gy; R m2 [expr {$x-0.16}] [expr {$gy-0.55}] [expr {$x+0.16}] $gy; V2 $x [expr {$gy-0.55}]
    set D($n,gv2) [expr {$gy-0.55}]
}
set gy [gbar b1q bot]; V1 [gx b1q 0] $gy; H2 [gx b1q 0] $x_en $gy                            ;# en (b1q) to pu's gate
set y_ts [expr {$y_bt - 0.25}]
H2 $x_trb $D(pu,rx1) $y_ts; V2 $x_trb $y_ts
foreach n {b2p b1q b1p pu} { V1 $D($n,rx0) $y_ts; V1 $D($n,rx1) $y_ts }
V3L $x_trb [expr {$y_ts - 0.2}] [expr {$y_vddr + 0.6}] 0.8                                   ;# buffer VDD trunk
V2 $x_trb $y_vddr
# buffer lanes
V3L $x_ck [expr {[sy b2n 0.5] - 0.2}] $y_top                                                   ;# ck, up to the top side
V3L $x_nb [expr {[sy b1n 0.0] - 0.2}] [expr {$y_a + 0.2}]                                      ;# nb
V3L $x_n1 [expr {[gbar b1n top] + 0.35}] [expr {$y_a + 0.2}]                                   ;# n1
V2 $x_n1 $y_trk(1)
V3L $x_en 0 [expr {$D(pu,gv2) + 0.2}]                                                          ;# en, from the bottom side

# ---- stage columns
set bank_dx 1.6                         ;# bank's left plate edge from the output lane
set gapb 1.5                            ;# between bit columns' plates
proc stage {k X} {
    global D MC y_vssr y_band y_nb0 y_nbias y_nb2 y_nrb y_nrt y_tbar y_c0 y_ch y_trk bank_lo bank_hi \
        y_pb y_prt y_pp0 y_pbias y_vddr y_top ps_wf ps_l ps_nf pi_wf pi_l pi_nf ni_wf ni_l ni_nf ns_wf ns_l ns_nf \
        sw_w sw_l sw_nf bank_dx gapb fh mdy LX mim_w
    set kin [expr {$k == 1 ? 3 : $k - 1}]
    set xt [expr {$X + 0.6}]            ;# VSS trunk (below the channel) and VDD trunk (above), m3
    # -- NMOS row
    dev ns$k nl $ns_wf $ns_l $ns_nf bot lr l [expr {$X + 1.3}] bot $y_nrb
    dev ni$k nl $ni_wf $ni_l $ni_nf both lr l [expr {$D(ns$k,rx1) + 0.5}] top $y_nrt
    set ns ns$k; set ni ni$k
    # -- PMOS row
    dev ps$k pl $ps_wf $ps_l $ps_nf top lr l [expr {$X + 1.3}] bot $y_pb
    dev pi$k pl $pi_wf $pi_l $pi_nf both lr l [expr {$D(ps$k,rx1) + 0.5}] bot $y_pb
    set ps ps$k; set pi pi$k
    # stage lanes (m3)
    set xb [g5 [expr {max($D($ni,rx1), $D($pi,rx1)) + 0.8}]]; set xa [g5 [expr {$xb + 2.0}]]
    set LX($k,a) $xa; set LX($k,b) $xb
    tie $ns 0 l $D($ns,cy); tie $ns 2 r $D($ns,cy)
    set gy [gbar $ns bot]; R m1 [expr {$D($ns,cx)-0.15}] [expr {$y_nbias - 0.16}] [expr {$D($ns,cx)+0.15}] $gy
    V1 $D($ns,cx) $y_nbias
    set ys [sy $ni 0.2]; V1 [sx $ns 1] $ys; V1 [sx $ni 0] $ys; H2 [sx $ns 1] [sx $ni 0] $ys       ;# sn
    set yv [expr {$D($ni,ry0) + 0.25}]; H2 $xt $D($ni,rx1) $yv; V2 $xt $yv                      ;# VSS strap
    V1 $D($ns,rx0) $yv; V1 $D($ns,rx1) $yv; V1 $D($ni,rx0) $yv; V1 $D($ni,rx1) $yv
    set yd [sy $ni 0.8]; V1 [sx $ni 1] $yd; H2 [sx $ni 1] $xa $yd; V2 $xa $yd
    # inverter gates, both ends
    set gy [gbar $ni top]; V1 [gx $ni 0] $gy; H2 [gx $ni 0] $xb $gy; V2 $xb $gy
    set gy [gbar $ni bot]; V1 [gx $ni 0] $gy; H2 [gx $ni 0] $xb $gy; V2 $xb $gy
    set ya0 $yd; set yb0 $gy
    tie $ps 0 l $D($ps,cy); tie $ps 4 r $D($ps,cy)
    set ys [sy $pi 0.6]; foreach i {1 3} {V1 [sx $ps $i] $ys}; foreach i {0 2} {V1 [sx $pi $i] $ys}
    H2 [sx $ps 1] [sx $pi 2] $ys                                                                   ;# sp
    set yd [sy $pi 0.1]; V1 [sx $pi 1] $yd; H2 [sx $pi 1] $xa $yd; V2 $xa $yd
    set gy [gbar $pi bot]; V1 $D($pi,cx) $gy; H2 $D($pi,cx) $xb $gy; V2 $xb $gy
    set gy [gbar $pi top]; V1 $D($pi,cx) $gy; H2 $D($pi,cx) $xb $gy; V2 $xb $gy
    set ya1 $yd; set yb1 $gy
    set yv [expr {$D($pi,ry1) - 0.25}]; H2 $xt $D($pi,rx1) $yv; V2 $xt $yv                      ;# VDD strap
    V1 $D($ps,rx0) $yv; V1 $D($ps,rx1) $yv; V1 $D($pi,rx0) $yv; V1 $D($pi,rx1) $yv; V1 [sx $ps 2] $yv
    set gy [gbar $ps top]; R m1 [expr {$D($ps,cx)-0.15}] $gy [expr {$D($ps,cx)+0.15}] [expr {$y_pbias + 0.16}]
    V1 $D($ps,cx) $y_pbias
    # -- lanes through the channel
    V3L $xa [expr {min($ya0, $y_tbar(lo)) - 0.25}] [expr {max($ya1, $y_tbar(hi)) + 0.25}]; V2 $xa $y_trk($k)
    V3L $xb [expr {$yb0 - 0.2}] [expr {$yb1 + 0.2}]; V2 $xb $y_trk($kin)
    # -- banks and switches, right of the lanes: bank_lo beside the NMOS row, bank_hi beside the PMOS row
    set xgmax 0; set xe 0
    foreach side {lo hi} {
        global bank_$side
        set xl [expr {$xa + $bank_dx}]
        set tb1 $xa
        set yt $y_tbar($side)
        foreach b [set bank_$side] {
            set hi $MC($b,hi); set sg [expr {$hi ? 1 : -1}]     ;# sg: from the bar towards the switch
            set ox [expr {$xl - $MC($b,x0)}]
            box values [g5 $ox]um [g5 $MC($b,oy)]um [g5 $ox]um [g5 $MC($b,oy)]um
            getcell $MC($b,cell) child 0 0 parent [g5 $ox]um [g5 $MC($b,oy)]um
            # top plates to the bar
            set un [expr {$MC($b,oy) - $sg * ($MC($b,n) - 1) / 2.0 * $mdy}]
            for {set i 0} {$i < $MC($b,nx)} {incr i} {
                set cc [g5 [expr {$ox + $MC($b,ccx) + $i * $MC($b,dx)}]]
                if {$hi} { V4L $cc [expr {$yt - 0.4}] $un 0.8 } else { V4L $cc $un [expr {$yt + 0.4}] 0.8 }
                if {$cc + 0.4 > $tb1} {set tb1 [expr {$cc + 0.4}]}
            }
            # far plates' edge
            set pf [expr {$hi ? $MC($b,ptop) : $MC($b,pbot)}]
            if {$MC($b,nx) > 1} {
                # join the columns' bottom plates
                if {$MC($b,n) < 2} { error "bit $b: a multi-column bit needs two rows or more" }
                set se [expr {$pf - $sg * $fh / 2.0 + $sg * $mdy / 2.0}]          ;# spines' far ends
                set bs0 [expr {$ox + $MC($b,ccx) + $mim_w / 2.0 + 1.4}]
                set bs1 [expr {$bs0 + ($MC($b,nx) - 1) * $MC($b,dx)}]
                R m4 [expr {$bs0 - 0.3}] [expr {$se + $sg * 0.9}] [expr {$bs1 + 0.3}] [expr {$se + $sg * 0.3}]
                for {set i 0} {$i < $MC($b,nx)} {incr i} {
                    set x [expr {$bs0 + $i * $MC($b,dx)}]
                    R m4 [expr {$x - 0.26}] [expr {$se + $sg * 0.9}] [expr {$x + 0.26}] [expr {$se - $sg * 0.5}]
                }
            }
            # bottom-plate lead (m3)
            set y_lead $MC($b,lead)
            set xp1 [expr {$ox + $MC($b,x1)}]; set cl [g5 [expr {$xp1 - 0.2}]]
            R m3 [expr {$xp1 - 0.4}] [expr {$y_lead - $sg * 0.2}] $xp1 [expr {$pf - $sg * 0.3}]
            V2 $cl $y_lead
            # switch
            set n s$k$b
            set gs [expr {$hi ? "top" : "bot"}]
            set nf [lindex $sw_nf $b]
            if {$nf == 1} {
                # one finger
                dev $n n [expr {[lindex $sw_w $b] / double($nf)}] $sw_l 1 $gs lr c [expr {$cl + 0.22}] bot $MC($b,swr)
                tie $n 1 r [sy $n 0.5]
                set yd [sy $n 0.5]; V1 [sx $n 0] $yd
                set gy [gbar $n $gs]; V1 [gx $n 0] $gy; set gys [list $gy]; set xv [gx $n 0]
            } elseif {$nf == 2} {
                # two fingers
                dev $n n [expr {[lindex $sw_w $b] / double($nf)}] $sw_l 2 both lr c $cl bot $MC($b,swr)
                tie $n 0 l [sy $n 0.5]; tie $n 2 r [sy $n 0.5]
                set yd [sy $n 0.5]; V1 [sx $n 1] $yd
                set xv [g5 [expr {[sx $n 2] + 0.3}]]
                set gys {}
                foreach sd {top bot} { set gy [gbar $n $sd $xv]; V1 $xv $gy; lappend gys $gy }
                set gy [lindex $gys [expr {$hi ? 0 : 1}]]
            } else { error "bit $b: switches of 1 or 2 fingers only" }
            R m2 [expr {$cl-0.16}] $yd [expr {$cl+0.16}] $y_lead
            set xg [g5 [expr {$D($n,rx1) + 0.6}]]
            # gate lane in m1, clear of the MIM
            foreach g $gys { H2 $xv $xg $g; V1 $xg $g }
            set gy0 [tcl::mathfunc::min {*}$gys]; set gy1 [tcl::mathfunc::max {*}$gys]
            R m1 [expr {$xg - 0.16}] [expr {$gy0 - 0.16}] [expr {$xg + 0.16}] [expr {$gy1 + 0.16}]
            set xgmax [expr {max($xgmax, $xg)}]
            if {$hi} {
                global y_bandhi y_vsst
                set yb [lindex $y_bandhi [lsearch $bank_hi $b]]
                R m1 [expr {$xg - 0.16}] [expr {$gy - 0.16}] [expr {$xg + 0.16}] [expr {$yb + 0.16}]
                V1 $xg $yb
                # tap ring to the upper VSS rail
                R m1 [expr {$D($n,rx0) - 0.16}] [expr {$D($n,ry1) - 0.5}] [expr {$D($n,rx0) + 0.16}] [expr {$y_vsst + 0.16}]
                V1 $D($n,rx0) $y_vsst
            } else {
                set yb [lindex $y_band [lsearch $bank_lo $b]]
                R m1 [expr {$xg - 0.16}] [expr {$yb - 0.16}] [expr {$xg + 0.16}] [expr {$gy + 0.16}]
                V1 $xg $yb
                # tap ring to the nbias channel's VSS
                R m1 [expr {$D($n,rx0) - 0.16}] [expr {$y_nb2 - 0.16}] [expr {$D($n,rx0) + 0.16}] [expr {$D($n,ry0) + 0.5}]
                V1 $D($n,rx0) $y_nb2
            }
            set xr [expr {$ox + $MC($b,x1)}]
            set xl [expr {$xr + $gapb}]
        }
        set xe [expr {max($xe, $xl - $gapb + 1.2)}]
        R m4 [expr {$xa - 0.4}] [expr {$yt - 0.4}] $tb1 [expr {$yt + 0.4}]
        V3 $xa $yt                                                   ;# the bank's bar onto the output lane
    }
    # PMOS n-well
    R nwell [expr {$X + 0.2}] [expr {$y_pb - 0.6}] [expr {$xb - 0.3}] [expr {$y_prt + 0.6}]
    # -- trunks
    V3L $xt [expr {$y_vssr - 0.6}] [expr {$y_ch(6) + 0.2}] 0.8
    foreach y [list $y_vssr $y_nb0 $y_nb2 $y_ch(0) $y_ch(2) $y_ch(4) $y_ch(6)] { V2 $xt $y }
    V3L $xt [expr {$D($pi,ry1) - 0.45}] [expr {$y_vddr + 0.6}] 0.8
    foreach y [list $y_pp0 $y_vddr] { V2 $xt $y }
    # nbias channel's VSS cover
    set xe [expr {max($xe, $xgmax + 1.0)}]
    R m3 $X [expr {$y_nb0 - 0.3}] $xe [expr {$y_nb2 + 0.3}]
    return [expr {$xe - $X}]
}
set X $X1
for {set k 1} {$k <= 3} {incr k} {
    set w [stage $k $X]
    set X [expr {$X + $w}]
}
set XR [g5 [expr {$X + 0.4}]]           ;# right side

# ---- tracks and rails (m2)
H2 0 $XR $y_vssr 1.2
foreach y [concat $y_band $y_bandhi] { H2 $X1 $XR $y 0.4 }
# upper VSS rail and its strap
H2 $X1 [expr {$XR + 1.6}] $y_vsst 1.2
H2 0 [expr {$XR + 1.6}] $y_vssr 1.2
V3L [expr {$XR + 1.0}] [expr {$y_vssr - 0.6}] [expr {$y_vsst + 0.6}] 0.8
V2 [expr {$XR + 1.0}] $y_vssr; V2 [expr {$XR + 1.0}] $y_vsst
foreach y [list $y_nb0 $y_nbias $y_nb2] { H2 $X1 $XR $y 0.4 }
# ring channel, equal tracks
for {set i 0} {$i < 7} {incr i} { H2 [expr {$x_n1 - 0.6}] [expr {$LX(3,a) + 0.6}] $y_ch($i) 0.3 }
foreach y [list $y_pp0 $y_pbias] { H2 $X1 $XR $y 0.4 }
H2 0 $XR $y_vddr 1.2
# n-well over the buffer's PMOS
R nwell 0.2 [expr {$D(b2p,ry0) - 0.6}] [expr {$X1 + 0.4}] [expr {$y_bt + 0.6}]   ;# the buffer's, joined to stage 1's

# ---- ports
port VSS m2 [expr {$XR - 0.5}] $y_vssr
port VDD m2 [expr {$XR - 0.5}] $y_vddr
foreach b $bank_lo y $y_band { port band$b m2 [expr {$XR - 0.3}] $y }
foreach b $bank_hi y $y_bandhi { port band$b m2 [expr {$XR - 0.3}] $y }
port nbias m2 [expr {$XR - 0.3}] $y_nbias
port pbias m2 [expr {$XR - 0.3}] $y_pbias
port en m3 $x_en 0.3
port ck m3 $x_ck [expr {$y_top - 0.3}]

finish $root
} err]} { puts stderr "vco.tcl: $err"; exit 1 }
quit -noprompt
