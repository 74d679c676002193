# div2 layout: TSPC divide-by-two with its standby hold and output buffer (cells/div2.spice)

# ---------------------------------------------------------------- sizes
set l_all 0.15                               ;# every device's length
set mp3_w 1.0;  set mp3_nf 1                 ;# XMP3 (pfet_01v8): d3 precharge, gate ck
set mp1_w 1.5;  set mp1_nf 1                 ;# XMP1 (pfet_01v8): stage 1, ck side of the series pair
set mp2_w 1.5;  set mp2_nf 1                 ;# XMP2 (pfet_01v8): stage 1, qb side of the series pair
set mp4_w 1.5;  set mp4_nf 1                 ;# XMP4 (pfet_01v8): raises qb, gate d3
set mph_w 0.42; set mph_nf 1                 ;# XMPH (pfet_01v8): standby hold of qb, gate en
set mpb_w 3.0;  set mpb_nf 1                 ;# XMPB (pfet_01v8): output buffer (two fingers would need a gate link: the
                                             ;# kit's generator contacts alternate gates on alternate sides at this length)
set mn2_w 1.5;  set mn2_nf 1                 ;# XMN2 (nfet_01v8): ck foot of the evaluate stack
set mn3_w 1.5;  set mn3_nf 1                 ;# XMN3 (nfet_01v8): evaluate stack, gate g3
set mn1_w 0.42; set mn1_nf 1                 ;# XMN1 (nfet_01v8): discharges g3, gate qb
set mn4_w 0.75; set mn4_nf 1                 ;# XMN4 (nfet_01v8): lowers qb, gate d3
set mn5_w 0.75; set mn5_nf 1                 ;# XMN5 (nfet_01v8): ck foot of MN4
set mnb_w 1.5;  set mnb_nf 1                 ;# XMNB (nfet_01v8): output buffer
# floorplan
# gaps between neighbouring rings (ring centre lines 2.23 + gap apart): 0 shares the tap side, which the kit's
# contacts allow only between rings of one height; 0.45 keeps two tap sides apart (tap spacing 0.27). The gaps
# line up the columns whose PMOS and NMOS share a stub (0, 2, 3, 5); column 1 sits 0.45 um apart.
set gap_p {0.45 0 0.45 0.45 0.45}           ;# MP3|MP1 MP1|MP2 MP2|MP4 MP4|MPH MPH|MPB
set gap_n {0 0.45 0.45 0.45 0.45}           ;# MN2|MN3 MN3|MN1 MN1|MN4 MN4|MN5 MN5|MNB
set x0 0.265                                 ;# left ring side (the n-well then starts at 0)
set y_vss 0.3                                ;# VSS rail (m1, 0.48 wide), under the NMOS row
set gap_rows 0.55                            ;# NMOS ring tops to PMOS ring bottoms (n-well to p-tap 0.2)
set rail_w 0.48
set trk_w 0.14                               ;# m2 track width in the channel

# ---------------------------------------------------------------- drawing helpers (layout/draw.tcl)
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set TOP div2

# ---- cell-local helpers
# drain stub: m1 from strip i of device n, off 0.4 um (or off) outwards (side l or r), 0.45 um clear of the
# gate stub beside it (less coupling than the 0.14 that the gate bar needs), run to the channel track at y; a
# via1 there unless nov is set
proc dstub {n i side y {nov 0} {off 0.4}} {
    global D
    set xs [sx $n $i]
    set sg [expr {$side eq "l" ? -1 : 1}]
    set xst [g5 [expr {$xs + $sg * $off}]]
    if {[string index $D($n,kind) 0] eq "p"} {
        set ye [sbot $n]; set yj [expr {$ye + 0.2}]
    } else {
        set ye [stop $n]; set yj [expr {$ye - 0.2}]
    }
    R m1 [expr {min($xs, $xst - 0.085)}] [expr {min($ye, $yj)}] [expr {max($xs, $xst + 0.085)}] [expr {max($ye, $yj)}]
    R m1 [expr {$xst - 0.085}] [expr {min($y, $yj)}] [expr {$xst + 0.085}] [expr {max($y, $yj)}]
    if {!$nov} { V1 $xst $y }
    return $xst
}
# gate stub: m1 from device n's gate bar (side bot or top) to y, with a via1 there unless nov is set
proc gstub {n side y {x ""} {nov 0}} {
    global D
    set gy [gbar $n $side]
    if {$x eq ""} { set x [gx $n 0] }
    R m1 [expr {$x - 0.085}] [expr {min($y, $gy)}] [expr {$x + 0.085}] [expr {max($y, $gy)}]
    if {!$nov} { V1 $x $y }
    return $gy
}

# ---------------------------------------------------------------- the cell
if {[catch {
# run folder and output
set root [file dirname [file dirname [file normalize [info script]]]]
begin $root

# ---- vertical plan: NMOS row over the VSS rail, the channel, PMOS row under the VDD rail
# the NMOS ring tops align (yN), the PMOS ring bottoms align (yP): gates face the channel
set nrow {mn2 mn3 mn1 mn4 mn5 mnb}
set prow {mp3 mp1 mp2 mp4 mph mpb}
set h_n 0
foreach n $nrow {
    set rb [ringbox n [set ${n}_w] $l_all [set ${n}_nf] top lr]
    set h_n [expr {max($h_n, [lindex $rb 3] - [lindex $rb 1])}]
}
set yN [expr {$y_vss + $h_n}]
set yP [expr {$yN + $gap_rows}]

# ---- devices, left to right, each ring's side shared with its neighbour's
# columns: 0 MP3/MN2 (ck), 1 MP1/MN3, 2 MP2/MN1 (qb), 3 MP4/MN4 (d3 in, qb out), 4 MPH/MN5, 5 MPB/MNB (qb in, q out)
set x $x0
foreach n $prow g [concat 0 $gap_p] {
    set gs [expr {$n eq "mph" ? "top" : "bot"}]
    set nf [set ${n}_nf]
    dev $n p [expr {[set ${n}_w] / double($nf)}] $l_all $nf $gs lr l [expr {$x + $g}] bot $yP
    set x $D($n,rx1)
}
set x $x0
foreach n $nrow g [concat 0 $gap_n] {
    set nf [set ${n}_nf]
    dev $n n [expr {[set ${n}_w] / double($nf)}] $l_all $nf top lr l [expr {$x + $g}] top $yN
    set x $D($n,rx1)
}
for {set i 0} {$i < 6} {incr i} {
    set c($i) $D([lindex $prow $i],cx)
    if {$i != 1 && abs($c($i) - $D([lindex $nrow $i],cx)) > 0.001} { error "column $i: PMOS and NMOS not lined up" }
}

# ---- channel tracks (m2), top down: qb, ck, g3, d3 (g3 between ck and d3)
set ytop [expr {$yP + 0.615}]                ;# via pads 0.14 clear of the PMOS gate bars
set ybot [expr {$yN - 0.61}]                 ;# and of the NMOS gate bars
set pt [expr {($ytop - $ybot) / 3.0}]
set y_qb [g5 $ytop]
set y_ck [g5 [expr {$ytop - $pt}]]
set y_g3 [g5 [expr {$ytop - 2 * $pt}]]
set y_d3 [g5 $ybot]

# ---- rails (m1) and bodies: every ring side to its rail
set y_vdd 0
foreach n $prow { set y_vdd [expr {max($y_vdd, $D($n,ry1))}] }
set XR [expr {max($D(mpb,rx1), $D(mnb,rx1))}]
foreach n $prow {
    foreach xs [list $D($n,rx0) $D($n,rx1)] { R m1 [expr {$xs - 0.115}] [expr {$D($n,ry1) - 0.1}] [expr {$xs + 0.115}] $y_vdd }
}
foreach n $nrow {
    foreach xs [list $D($n,rx0) $D($n,rx1)] { R m1 [expr {$xs - 0.115}] $y_vss [expr {$xs + 0.115}] [expr {$D($n,ry0) + 0.1}] }
}
set h [expr {$rail_w / 2.0}]
R m1 [expr {$x0 - 0.115}] [expr {$y_vdd - $h}] [expr {$XR + 0.115}] [expr {$y_vdd + $h}]
R m1 [expr {$x0 - 0.115}] [expr {$y_vss - $h}] [expr {$XR + 0.115}] [expr {$y_vss + $h}]
# sources at the rails
tie mp3 0 l [sy mp3 0.5]; tie mp2 1 r [sy mp2 0.5]; tie mp4 1 r [sy mp4 0.5]; tie mph 1 r [sy mph 0.5]
tie mpb 0 l [sy mpb 0.5]
tie mn2 0 l [sy mn2 0.5]; tie mn1 1 r [sy mn1 0.5]; tie mn5 1 r [sy mn5 0.5]; tie mnb 0 l [sy mnb 0.5]
# one n-well over the PMOS row
set xl [expr {$x0 - 0.265}]
set XE [expr {$D(mpb,rx1) + 0.265}]
R nwell $xl [expr {$yP - 0.265}] $XE [expr {$y_vdd + 0.265}]

# ---- series nodes inside the rows (m2 hops over the shared ring side)
foreach {a ia b ib net} {mp1 1 mp2 0 s1  mn2 1 mn3 0 s2  mn4 1 mn5 0 s3} {
    set y [sy $a 0.5]
    V1 [sx $a $ia] $y; V1 [sx $b $ib] $y; H2 [sx $a $ia] [sx $b $ib] $y
}

# ---- ck: MP3 and MN2 (column 0, one stub), MP1 (from above), MN5 (from below); in from the left side
set gy [gbar mp3 bot]; set gy2 [gbar mn2 top]
R m1 [expr {$c(0) - 0.085}] $gy2 [expr {$c(0) + 0.085}] $gy; V1 $c(0) $y_ck
gstub mp1 bot $y_ck
gstub mn5 top $y_ck
H2 0 $c(4) $y_ck $trk_w

# ---- g3: MP1's drain (from above), MN1's drain and MN3's gate (from below)
set xa [dstub mp1 0 l $y_g3]
gstub mn3 top $y_g3
set xb [dstub mn1 0 l $y_g3]
H2 $xa $xb $y_g3 $trk_w

# ---- d3: MP3's drain (from above), MN3's drain (from below), MP4 and MN4 gates (column 3, one stub)
set xa [dstub mp3 1 r $y_d3]
dstub mn3 1 r $y_d3
set gy [gbar mp4 bot]; set gy2 [gbar mn4 top]
R m1 [expr {$c(3) - 0.085}] $gy2 [expr {$c(3) + 0.085}] $gy; V1 $c(3) $y_d3
H2 $xa $c(3) $y_d3 $trk_w

# ---- qb: MP2 and MN1 gates (column 2), MP4 and MN4 drains (column 3, one stub), MPH's drain (from above),
# MPB and MNB gates (column 5)
set gy [gbar mp2 bot]; set gy2 [gbar mn1 top]
R m1 [expr {$c(2) - 0.085}] $gy2 [expr {$c(2) + 0.085}] $gy; V1 $c(2) $y_qb
set xq [dstub mp4 0 l $y_qb]
dstub mn4 0 l $y_qb 1
R m1 [expr {$xq - 0.085}] [expr {[stop mn4] - 0.2}] [expr {$xq + 0.085}] [expr {[sbot mp4] + 0.2}]
dstub mph 0 l $y_qb
set gy [gbar mpb bot]; set gy2 [gbar mnb top]
R m1 [expr {$c(5) - 0.085}] $gy2 [expr {$c(5) + 0.085}] $gy; V1 $c(5) $y_qb
H2 $c(2) $c(5) $y_qb $trk_w

# ---- q: MPB and MNB drains (column 5, one stub), out to the right side at the d3 track's height
set xq [dstub mpb 1 r $y_d3]
dstub mnb 1 r $y_d3 1
R m1 [expr {$xq - 0.085}] [expr {[stop mnb] - 0.2}] [expr {$xq + 0.085}] [expr {[sbot mpb] + 0.2}]
H2 $xq $XE $y_d3 $trk_w

# ---- en: MPH's gate, contacted on top, up over the VDD rail (m2)
set gy [gbar mph top]; V1 $c(4) $gy
set ytop_cell [expr {$y_vdd + 0.265}]
R m2 [expr {$c(4) - 0.1}] $gy [expr {$c(4) + 0.1}] $ytop_cell

# ---- ports
port VSS m1 [expr {$XR - 0.5}] $y_vss
port VDD m1 [expr {$XR - 0.5}] $y_vdd
port ck m2 0.1 $y_ck
port q m2 [expr {$XE - 0.1}] $y_d3
port en m2 $c(4) [expr {$ytop_cell - 0.1}]

puts "div2: tracks qb [format %.3f $y_qb] d3 [format %.3f $y_d3] ck [format %.3f $y_ck] g3 [format %.3f $y_g3]"
finish $root
} err]} { puts stderr "div2.tcl: $err"; exit 1 }
quit -noprompt
