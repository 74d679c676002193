# Drawing helpers shared by the drawn cells' layout scripts (vco, div2, div23): rectangles on the 5 nm
# grid, vias with their pads, straight m2/m3/m4 lines, MOSFETs from the kit's generators placed by their
# channel's centre or their tap ring's side, finger/strip/gate positions, gate bars, source ties and ports.
# A script sets TOP (the cell it draws) before placing devices.
proc g5 {x} { return [expr {round($x / 0.005) * 0.005}] }
proc R {layer x0 y0 x1 y1} {
    box values [g5 $x0]um [g5 $y0]um [g5 $x1]um [g5 $y1]um
    paint $layer
}
# vias with their metal pads
proc V1 {x y} {
    R m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    R m3 [expr {$x-0.24}] [expr {$y-0.24}] [expr {$x+0.24}] [expr {$y+0.24}]
    R m4 [expr {$x-0.24}] [expr {$y-0.24}] [expr {$x+0.24}] [expr {$y+0.24}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# m2 and m3 lines
proc H2 {x0 x1 y {wd 0.32}} { set h [expr {$wd/2.0}]; R m2 $x0 [expr {$y-$h}] $x1 [expr {$y+$h}] }
proc V3L {x y0 y1 {wd 0.4}} { set h [expr {$wd/2.0}]; R m3 [expr {$x-$h}] $y0 [expr {$x+$h}] $y1 }
proc V4L {x y0 y1 {wd 0.6}} { set h [expr {$wd/2.0}]; R m4 [expr {$x-$h}] $y0 [expr {$x+$h}] $y1 }

# a generated device cell: its diffusion's centre kept as the property DEVCENTRE (um), the cell saved, and
# the cell being drawn (TOP) loaded again
proc centre_and_save {cell} {
    box values -200um -200um 200um 200um
    select clear
    select area ndiff,ndiffc,nfet,nfetlvt,pdiff,pdiffc,pfet,pfetlvt
    set sb [select bbox]
    select clear
    cellname property $cell DEVCENTRE "[expr {([lindex $sb 0] + [lindex $sb 2]) * 0.0025}] [expr {([lindex $sb 1] + [lindex $sb 3]) * 0.0025}]"
    save $cell
    global TOP; load $TOP -silent
}

# MOSFET cell from the kit's generator
proc devcell {kind w l nf gs rm} {
    array set gen {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}
    set g $gen($kind)
    set cell [string map {. p} "d_${g}_w${w}_l${l}_nf${nf}_${gs}_$rm"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set topc [expr {$gs ne "bot"}]; set botc [expr {$gs ne "top"}]
        set p [dict merge [sky130::sky130_fd_pr__${g}_defaults] [list w $w l $l nf $nf topc $topc botc $botc \
            viagl [expr {[string first l $rm] >= 0 ? 100 : 0}] viagr [expr {[string first r $rm] >= 0 ? 100 : 0}] \
            viagt [expr {[string first t $rm] >= 0 ? 100 : 0}] viagb [expr {[string first b $rm] >= 0 ? 100 : 0}] \
            set_x_to_guard 0.75 set_y_to_guard 0.95]]
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${g}_draw $p
        centre_and_save $cell
    }
    return $cell
}
proc ringbox {kind w l nf gs rm} {
    set fb [cellname property [devcell $kind $w $l $nf $gs $rm] FIXED_BBOX]
    return [list [expr {[lindex $fb 0]*0.005}] [expr {[lindex $fb 1]*0.005}] [expr {[lindex $fb 2]*0.005}] [expr {[lindex $fb 3]*0.005}]]
}
proc dev {name kind w l nf gs rm xa x ya y} {
    global D
    set cell [devcell $kind $w $l $nf $gs $rm]
    set fb [ringbox $kind $w $l $nf $gs $rm]
    set dc [cellname property $cell DEVCENTRE]
    set ox [expr {$xa eq "c" ? $x - [lindex $dc 0] : $x - [lindex $fb 0]}]
    switch $ya { c {set oy [expr {$y - [lindex $dc 1]}]} bot {set oy [expr {$y - [lindex $fb 1]}]} top {set oy [expr {$y - [lindex $fb 3]}]} }
    set ox [g5 $ox]; set oy [g5 $oy]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    set cx [g5 [expr {$ox + [lindex $dc 0]}]]; set cy [g5 [expr {$oy + [lindex $dc 1]}]]
    set fb [list [expr {[lindex $fb 0] + $ox - $cx}] [expr {[lindex $fb 1] + $oy - $cy}] [expr {[lindex $fb 2] + $ox - $cx}] [expr {[lindex $fb 3] + $oy - $cy}]]
    set D($name,cx) $cx; set D($name,cy) $cy; set D($name,w) $w; set D($name,l) $l
    set D($name,nf) $nf; set D($name,kind) $kind
    set D($name,rx0) [expr {$cx + [lindex $fb 0]}]; set D($name,ry0) [expr {$cy + [lindex $fb 1]}]
    set D($name,rx1) [expr {$cx + [lindex $fb 2]}]; set D($name,ry1) [expr {$cy + [lindex $fb 3]}]
    set D($name,g2p) [expr {[string index $kind 0] eq "p" ? 0.32 : 0.275}]
}
# finger, strip and gate positions
proc pitch {n} { global D; set l $D($n,l); if {$D($n,nf) > 1 && $l < 0.185} {set l 0.185}; return [expr {$l + 0.29}] }
proc sx {n i} { global D; return [g5 [expr {$D($n,cx) + ($i - $D($n,nf)/2.0) * [pitch $n]}]] }
proc gx {n j} { global D; return [g5 [expr {$D($n,cx) + ($j + 0.5 - $D($n,nf)/2.0) * [pitch $n]}]] }
proc stop {n} { global D; return [expr {$D($n,cy) + $D($n,w)/2.0}] }
proc sbot {n} { global D; return [expr {$D($n,cy) - $D($n,w)/2.0}] }
# strip height at fraction f
proc sy {n f} { global D; set w $D($n,w); set a 0.16; set h [expr {$w - 2*$a}]
    return [g5 [expr {[sbot $n] + $a + $f*$h}]] }
# gate bar, returns its via centre
proc gbar {n s {xext ""}} {
    global D
    set sg [expr {$s eq "top" ? 1 : -1}]
    set yin [expr {$D($n,cy) + $sg*($D($n,w)/2.0 + $D($n,g2p) - 0.115)}]
    set yout [expr {$yin + $sg*0.32}]
    set x0 [expr {[gx $n 0] - 0.165}]; set x1 [expr {[gx $n [expr {$D($n,nf)-1}]] + 0.165}]
    if {$xext ne ""} { set x1 [expr {max($x1, $xext + 0.16)}] }
    if {$sg > 0} {R m1 $x0 $yin $x1 $yout} else {R m1 $x0 $yout $x1 $yin}
    return [g5 [expr {$yin + $sg*0.16}]]
}
# source tie to the tap ring
proc tie {n i side y} {
    global D
    set x [sx $n $i]
    if {$side eq "l"} { R m1 [expr {$D($n,rx0)}] [expr {$y-0.15}] $x [expr {$y+0.15}] } \
    else { R m1 $x [expr {$y-0.15}] [expr {$D($n,rx1)}] [expr {$y+0.15}] }
}


proc port {name layer x y} { box values [g5 $x]um [g5 $y]um [g5 $x]um [g5 $y]um; label $name c $layer }

# the start of a cell's script: ROOT/build/layout emptied of cells and made the working folder, TOP loaded
proc begin {root} {
    global TOP
    file mkdir $root/build/layout $root/build/gds
    cd $root/build/layout
    foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
    cellname rename (UNNAMED) ${TOP}_scratch
    load $TOP -silent
    snap internal
}

# the end of a cell's script: its size in the log, the cell saved, Magic's DRC listed in the log ("DRC: "
# lines), and its GDS written to ROOT/build/gds/TOP.gds
proc finish {root} {
    global TOP
    select top cell
    set bb [box values]
    set cw [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}]; set ch [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]
    puts "$TOP: [format %.3f $cw] x [format %.3f $ch] um, [format %.1f [expr {$cw * $ch}]] um2"
    save $TOP
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes])"
        foreach bx [lrange $boxes 0 5] { puts "   [lmap v $bx {format %.3f [expr {$v*0.005}]}]" }
    }
    gds write $root/build/gds/$TOP.gds
}
