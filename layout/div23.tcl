# div23 layout: the 2/3 cell of the feedback divider (cells/div23.spice, 33 MOSFETs), one PMOS row in one
# n-well over one NMOS row, a routing channel between them, shared tap rails outside

# ---------------------------------------------------------------- sizes
# width of each MOSFET (um), all at l = 0.15, one finger each; the gate net, then the strips left | right
set L 0.15
# register A, stage 1 (ga)
set w_A1 1.5;   set w_A2 1.5;   set w_A3 1.5    ;# XMPA1 XMPA2 XMPA3 (pfet_01v8)
set w_RA 1.5;   set w_A4 1.5                    ;# XMPRA XMPA4 (pfet_01v8)
set w_A1n 0.42; set w_A2n 0.42; set w_A3n 0.42  ;# XMNA1 XMNA2 XMNA3 (nfet_01v8)
set w_A9n 0.42                                  ;# XMNA9 (nfet_01v8)
# register A, stages 2 and 3 (da, a), fo inverter
set w_A5 1.5;   set w_A4n 1.5                   ;# XMPA5 (pfet_01v8), XMNA4 (nfet_01v8)
set w_A6 0.75;  set w_A5n 0.5;  set w_A6n 0.5   ;# XMPA6 (pfet_01v8), XMNA5 XMNA6 (nfet_01v8)
set w_A7n 0.42                                  ;# XMNA7 (nfet_01v8)
set w_A7 2.0;   set w_A8n 1.0                   ;# XMPA7 (pfet_01v8), XMNA8 (nfet_01v8)
# register B, stage 1 (gb)
set w_B1 1.0;   set w_B2 1.0                    ;# XMPB1 XMPB2 (pfet_01v8)
set w_RB 1.5;   set w_B3 1.5                    ;# XMPRB XMPB3 (pfet_01v8)
set w_B1n 0.5;  set w_B2n 0.5;  set w_B8n 0.42  ;# XMNB1 XMNB2 XMNB8 (nfet_01v8)
# register B, stages 2 and 3 (db, bn), shared foot, mo inverter
set w_B4 1.0;   set w_B3n 1.5                   ;# XMPB4 (pfet_01v8), XMNB3 (nfet_01v8)
set w_F 1.5                                     ;# XMNF (nfet_01v8): 3 um as two devices F1, F2 of 1.5 um
set w_B5 1.0;   set w_B4n 0.75; set w_B5n 0.75  ;# XMPB5 (pfet_01v8), XMNB4 XMNB5 (nfet_01v8)
set w_B6n 0.42                                  ;# XMNB6 (nfet_01v8)
set w_B6 2.0;   set w_B7n 1.0                   ;# XMPB6 (pfet_01v8), XMNB7 (nfet_01v8)

# ---------------------------------------------------------------- drawing helpers (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set TOP div23

# ---- cell-local helpers
# one-finger MOSFET from the kit's generator without its own tap ring (the rows share tap rails), gate
# contacted on one side (gs top or bot); placed by the centre of its channel, as dev
proc bdevcell {kind w gs} {
    array set gen {n nfet_01v8 p pfet_01v8}
    set g $gen($kind)
    set cell [string map {. p} "b_${g}_w${w}_l0.15_$gs"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set p [dict merge [sky130::sky130_fd_pr__${g}_defaults] [list w $w l 0.15 nf 1 guard 0 \
            topc [expr {$gs eq "top"}] botc [expr {$gs eq "bot"}]]]
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${g}_draw $p
        centre_and_save $cell
    }
    return $cell
}
proc bdev {name kind w x y gs} {
    global D
    set cell [bdevcell $kind $w $gs]
    set dc [cellname property $cell DEVCENTRE]
    set ox [g5 [expr {$x - [lindex $dc 0]}]]; set oy [g5 [expr {$y - [lindex $dc 1]}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    set D($name,cx) [g5 $x]; set D($name,cy) [g5 $y]; set D($name,w) $w; set D($name,l) 0.15
    set D($name,nf) 1; set D($name,kind) $kind
}
# tap strip (n: nsd in the n-well, p: psd) from x0 to x1 centred on y, with its li, mcon and an m1 rail
proc tapstrip {kind x0 x1 y} {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]; set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    R $d $x0 [expr {$y-0.145}] $x1 [expr {$y+0.145}]
    R $c [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    R li [expr {$x0+0.04}] [expr {$y-0.085}] [expr {$x1-0.04}] [expr {$y+0.085}]
    R mcon [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    R m1 $x0 [expr {$y-0.24}] $x1 [expr {$y+0.24}]
}
# bridge: m1 across the gap between the facing strips of two neighbours (right of a, left of b) on one net,
# as high as the narrower device; returns its centre x
proc bridge {a b} {
    global D y_pb
    set w [expr {min($D($a,w), $D($b,w))}]
    if {$D($a,kind) eq "n"} { set y0 [expr {-$w}]; set y1 0 } else { set y0 $y_pb; set y1 [expr {$y_pb + $w}] }
    R m1 [expr {[sx $a 1] - 0.115}] $y0 [expr {[sx $b 0] + 0.115}] $y1
    return [g5 [expr {([sx $a 1] + [sx $b 0]) / 2.0}]]
}
# m2 line from y0 to y1 at x, 2 hw wide
proc V2L {x y0 y1} { global hw; R m2 [expr {$x-$hw}] [expr {min($y0,$y1)}] [expr {$x+$hw}] [expr {max($y0,$y1)}] }

# ---------------------------------------------------------------- the cell
if {[catch {
# run folder and output
set root [file dirname [file dirname [file normalize [info script]]]]
begin $root

# ---- vertical plan (um): NMOS diffusion tops at 0, PMOS diffusion bottoms at y_pb, channel tracks between
set trp 0.46                            ;# pitch of the channel's tracks
set y_npad 0.275                        ;# NMOS gate contacts (channel side)
set y_nv 0.31                           ;# their vias, clear of the strips below
# channel tracks (m1), lowest first; the order keeps every via to a track clear of the other nets
for {set k 1} {$k <= 7} {incr k} { set y_tr($k) [expr {0.8 + $trp * ($k - 1)}] }
set y_pb [expr {$y_tr(7) + 0.84}]       ;# PMOS row, bottom edge of every diffusion
set y_ppad [expr {$y_pb - 0.32}]        ;# PMOS gate contacts (channel side)
set y_lk1 [expr {$y_pb + 1.8}]          ;# m1 links over register A's PMOS (na2, na1)
set y_lk2 [expr {$y_pb + 2.25}]
set y_vss -2.0                          ;# VSS rail: p tap, li, m1
set y_vdd [expr {$y_pb + 2.75}]         ;# VDD rail: n tap, li, m1
array set lvl {mo 1 db 2 p 2 fi 3 rst 4 a 5 bn 5 da 6 mi 6 gb 6 ga 7}
set hw 0.07                             ;# half width of the channel's m1 tracks and m2 lines (minimum)

# ---- devices: name, width, centre x, left strip, right strip, gate, gate via offset (- none), channel strip
# strips named VDD or VSS go to the rails; the channel strip (L, R) takes a via into the channel; the others
# are bridged to a neighbour's strip or linked below
set nrow [list \
    A8n $w_A8n  1.0  fo  VSS da   0.3  L \
    A7n $w_A7n  2.0  VSS a   rst  0    - \
    A5n $w_A5n  3.0  a   na4 fi   0    - \
    A6n $w_A6n  4.0  na4 VSS da  -0.3  - \
    A1n $w_A1n  5.0  VSS ga  a    0    - \
    A2n $w_A2n  6.0  ga  na3 p    0    - \
    A3n $w_A3n  7.0  na3 VSS mo   0    - \
    A9n $w_A9n  8.0  VSS ga  rst  0    - \
    A4n $w_A4n  9.72 da  s2  ga   0.3  L \
    F1  $w_F   10.72 s2  VSS fi   0.5  - \
    F2  $w_F   11.72 VSS s2  fi   -    - \
    B3n $w_B3n 12.72 s2  db  gb  -0.3  R \
    B8n $w_B8n 13.72 VSS gb  rst -0.3  R \
    B1n $w_B1n 14.72 gb  nb2 mi   0    - \
    B2n $w_B2n 15.72 nb2 VSS a    0    - \
    B6n $w_B6n 16.72 VSS bn  rst  0    - \
    B4n $w_B4n 17.72 bn  nb3 fi   0    - \
    B5n $w_B5n 18.72 nb3 VSS db   0    - \
    B7n $w_B7n 19.72 VSS mo  bn  -0.3  R ]
set prow [list \
    A7  $w_A7   1.0  fo  VDD da   0.3  L \
    A6  $w_A6   2.72 a   VDD da   -    L \
    A3  $w_A3   4.72 na1 na2 mo  -0.3  - \
    A4  $w_A4   5.72 ga  nar fi   0.3  L \
    RA  $w_RA   6.72 nar na2 rst -0.22 - \
    A2  $w_A2   7.72 na2 na1 p   -0.22 - \
    A1  $w_A1   8.72 na1 VDD a    0    - \
    A5  $w_A5   9.72 da  VDD fi   -    L \
    B4  $w_B4  13.16 db  VDD fi   -    L \
    B3  $w_B3  14.16 gb  nbr fi   -    L \
    RB  $w_RB  15.16 nbr nb1 rst  0    - \
    B2  $w_B2  16.16 nb1 VDD a   -0.44 - \
    B1  $w_B1  17.16 VDD nb1 mi   0    - \
    B5  $w_B5  18.16 bn  VDD db   0.3  L \
    B6  $w_B6  19.72 VDD mo  bn  -0.3  R ]
# pins on the channel: net -> list of {x y}
array set PIN {}
foreach {row kind} [list $nrow n $prow p] {
    foreach {n w x sl sr g gv cs} $row {
        if {$kind eq "n"} { bdev $n n $w $x [expr {-$w / 2.0}] top } else { bdev $n p $w $x [expr {$y_pb + $w / 2.0}] bot }
        foreach s {0 1} net [list $sl $sr] side {L R} {
            set xs [sx $n $s]
            if {$net eq "VSS"} { R m1 [expr {$xs-0.115}] $y_vss [expr {$xs+0.115}] [expr {-$w}] }
            if {$net eq "VDD"} { R m1 [expr {$xs-0.115}] [expr {$y_pb + $w}] [expr {$xs+0.115}] $y_vdd }
            if {$side eq $cs} {
                set ys [expr {$kind eq "n" ? -0.16 : $y_pb + 0.16}]
                V1 $xs $ys; lappend PIN($net) [list $xs $ys]
            }
        }
        # gate contact: m1 from the contact to its via
        if {$gv ne "-"} {
            set yp [expr {$kind eq "n" ? $y_npad : $y_ppad}]
            set yv [expr {$kind eq "n" ? $y_nv : $y_ppad}]
            set xv [expr {$x + $gv}]
            R m1 [expr {min($x, $xv) - 0.145}] [expr {$yp - 0.115}] [expr {max($x, $xv) + 0.145}] [expr {$yp + 0.115}]
            V1 $xv $yv; lappend PIN($g) [list $xv $yv]
        }
    }
}
# bridges
foreach {a b} {A7n A5n  A5n A6n  A1n A2n  A2n A3n  A4n F1  F2 B3n  B8n B1n  B1n B2n  B6n B4n  B4n B5n} { set BR($a) [bridge $a $b] }
foreach {a b} {A4 RA  RA A2  A2 A1  B3 RB  RB B2} { set BR($a) [bridge $a $b] }
# bridges that take a via into the channel
foreach {a net} {A7n a  A1n ga  B6n bn} { V1 $BR($a) -0.16; lappend PIN($net) [list $BR($a) -0.16] }
# in-row m2 links: ga (A9n to the A1n-A2n bridge), s2 (the two foot bridges), nb1 (B1 to the RB-B2 bridge)
V1 [sx A9n 1] -0.16; H2 $BR(A1n) [sx A9n 1] -0.16 0.14
set y [expr {-0.75}]; V1 $BR(A4n) $y; V1 $BR(F2) $y; H2 $BR(A4n) $BR(F2) $y 0.14
set y [expr {$y_pb + 0.7}]; V1 $BR(RB) $y; V1 [sx B1 1] $y; H2 $BR(RB) [sx B1 1] $y 0.14
# m1 links over register A's PMOS: na2 (A3 to the RA-A2 bridge), na1 (A3 to the A2-A1 bridge)
set yt [expr {$y_pb + $w_A3}]
R m1 [expr {[sx A3 1]-0.1}] $yt [expr {[sx A3 1]+0.1}] [expr {$y_lk1+0.1}]
R m1 [expr {[sx A3 1]-0.1}] [expr {$y_lk1-0.1}] [expr {$BR(RA)+0.1}] [expr {$y_lk1+0.1}]
R m1 [expr {$BR(RA)-0.1}] $yt [expr {$BR(RA)+0.1}] [expr {$y_lk1+0.1}]
R m1 [expr {[sx A3 0]-0.1}] $yt [expr {[sx A3 0]+0.1}] [expr {$y_lk2+0.1}]
R m1 [expr {[sx A3 0]-0.1}] [expr {$y_lk2-0.1}] [expr {$BR(A2)+0.1}] [expr {$y_lk2+0.1}]
R m1 [expr {$BR(A2)-0.1}] $yt [expr {$BR(A2)+0.1}] [expr {$y_lk2+0.1}]
# gate bars in the contact rows: da (A7 to A6), fi (F1 to F2, via between them), fi (A5 to B3, via over F's)
R m1 [expr {$D(A7,cx)-0.145}] [expr {$y_ppad-0.115}] [expr {$D(A6,cx)+0.145}] [expr {$y_ppad+0.115}]
R m1 [expr {$D(A5,cx)-0.145}] [expr {$y_ppad-0.115}] [expr {$D(B3,cx)+0.145}] [expr {$y_ppad+0.115}]
R m1 [expr {$D(F1,cx)-0.145}] [expr {$y_npad-0.115}] [expr {$D(F2,cx)+0.145}] [expr {$y_npad+0.115}]
set x [expr {$D(F1,cx) + 0.5}]; V1 $x $y_ppad; lappend PIN(fi) [list $x $y_ppad]

# ---- channel: each pin's m2 to its net's track, a via there, the track in m1 between the outer pins
foreach net [lsort [array names PIN]] {
    if {![info exists lvl($net)]} {
        # one x for all pins (fo): a plain m2 line
        set ys [lmap p $PIN($net) {lindex $p 1}]
        V2L [lindex $PIN($net) 0 0] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        continue
    }
    set yt $y_tr($lvl($net))
    set xs {}
    foreach p $PIN($net) {
        lassign $p x y
        V2L $x $y $yt; V1 $x $yt; lappend xs $x
    }
    R m1 [tcl::mathfunc::min {*}$xs] [expr {$yt-$hw}] [tcl::mathfunc::max {*}$xs] [expr {$yt+$hw}]
    set XT($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# ---- rails and well
set x0 0.2; set x1 20.3                 ;# cell sides
tapstrip p [expr {$x0+0.2}] [expr {$x1-0.2}] $y_vss
tapstrip n [expr {$x0+0.2}] [expr {$x1-0.2}] $y_vdd
R m1 $x0 [expr {$y_vss-0.24}] $x1 [expr {$y_vss+0.24}]
R m1 $x0 [expr {$y_vdd-0.24}] $x1 [expr {$y_vdd+0.24}]
R nwell $x0 [expr {$y_pb-0.6}] $x1 [expr {$y_vdd+0.35}]

# ---- ports
port VSS m1 [expr {$x0+0.3}] $y_vss
port VDD m1 [expr {$x0+0.3}] $y_vdd
port fo m2 [lindex $PIN(fo) 0 0] $y_tr(4)
port mo m2 [lindex $PIN(mo) end 0] $y_tr(4)
foreach net {fi mi p rst} { port $net m1 [expr {[lindex $XT($net) 0] + 0.3}] $y_tr($lvl($net)) }

finish $root
} err]} { puts stderr "div23.tcl: $err"; exit 1 }
quit -noprompt
