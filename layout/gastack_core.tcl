# ------------------------------------------------------------------
# gastack_core.tcl   switch core layout and RF wiring estimate
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gastack_core.tcl
# Coordinates are in um, local to one throw: x grows toward ANT, the
# series stack's hot end is at y = 0 and its FETs are stacked downward.

set out build/layout
file mkdir $out
units microns
drc off
load gastack_core

# ==================================================================
# Floorplan
# ==================================================================
set center      63.5    ;# local x of ANT, the mirror line
set pitch       10.0    ;# FET row and resistor row pitch
set shunt_top  -57.0    ;# shunt stack below the series stack, past dnwell.3
set inner_end   -6.6    ;# resistor heads nearest the stacks
set tap_x      -37.0    ;# substrate tap strip
set edge       -37.5    ;# outer edge, TX and RX ports
set ant_top      8.0    ;# top of the ANT plate and the cell

# Collector lines (m2) between the resistor heads and the deep n-wells
array set collector {ser_g -2.5  ser_b -3.3  sh_g -4.1  sh_b -4.9  vdd -5.7}

# Channel lines (m3) below the stacks, one per port
set channel {GA -113.0  BA -114.4  GB -115.8  BB -117.2  VDD -118.6  VSS -120.0}

# Series and shunt FETs: fingers, finger width, guard ring width and height
array set fet {
    ser,nf 100   ser,w 6.0    ser,wg 49.14   ser,hg 7.57
    sh,nf  34    sh,w  5.88   sh,wg  17.46   sh,hg  7.45
}

# Resistor pieces: 100 kohm is four 24.16 um pieces, 30 kohm two 14.11 um
set r100 24.16
set r30  14.11

# ==================================================================
# Drawing helpers
# ==================================================================
# side is +1 for the TX throw (left of ANT) and -1 for the RX throw.
proc gx {x} {
    global side center
    return [expr {$side > 0 ? $x - $center : $center - $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set a [gx $x1]
    set b [gx $x2]
    if {$a > $b} {lassign [list $b $a] a b}
    box values $a $y1 $b $y2
    paint $layer
}

# Via of the given type, square around (x, y)
proc via {layer x y {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer gx gy} {
    box values $gx $gy $gx $gy
    label $name c $layer
}

# One instance of a generated cell, at a point of its box in global units
set serial 0
proc place {def gx1 gy1 {turn ""}} {
    global serial
    box values 0 0 0 0
    getcell $def
    set name part[incr serial]
    identify $name
    if {$turn ne ""} {{*}$turn}
    select cell $name
    move to $gx1 $gy1
    select clear
}

# A generated FET, by its origin (the guard ring's lower-left corner)
proc put {def gx1 gy1} {
    global serial
    box values $gx1 $gy1 $gx1 $gy1
    getcell $def
    identify part[incr serial]
    select clear
}

proc generate {kind params} {
    box values 0 0 0 0
    magic::gencell sky130::$kind probe {*}$params
    select cell probe
    set def [instance list celldef probe]
    delete
    return $def
}

# ==================================================================
# Wiring estimate
# ==================================================================
# Each RF path collects kit metal resistors (w, l) and via arrays (cut
# count). The cut count follows the squares rule of Magic's GDS output.
array set cut {
    via1 {0.055 0.15 0.17}
    via2 {0.04  0.20 0.20}
    via3 {0.06  0.20 0.20}
    via4 {0.19  0.80 0.80}
}
proc cuts {layer width height} {
    global cut
    lassign $cut($layer) border size space
    set across [expr {int(($width - 2*$border + $space) / ($size + $space))}]
    set along  [expr {int(($height - 2*$border + $space) / ($size + $space))}]
    return [expr {max($across, 0) * max($along, 0)}]
}
proc wire {path model w l {count 1}} {
    lappend ::wires($path) [list $model $w $l $count]
}
proc vias {path model count} {
    lappend ::wires($path) [list $model 0 0 $count]
}

# ==================================================================
# Generated devices
# ==================================================================
foreach kind {ser sh} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w  $fet($kind,w)
    dict set p nf $fet($kind,nf)
    set def($kind) [generate sky130_fd_pr__nfet_01v8 $p]
}

foreach {name length} [list r100 $r100 r30 $r30] {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $length
    dict set p guard 0
    set def($name) [generate sky130_fd_pr__res_high_po_0p35 $p]
    set bar($name) [expr {$length + 4.16}]
}

foreach {name size} {c8 8 c7 7 c4 4} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $size
    dict set p l $size
    set def($name) [generate sky130_fd_pr__cap_mim_m3_1 $p]
    set plate($name) [list [expr {$size + 1.86}] [expr {$size + 0.4}]]
}

# ==================================================================
# Resistor bars
# ==================================================================
# Bars lie along x with their inner head at inner_end. A bar's head
# is reached at x = inner_end - 1.37 (inner) or its outer end + 0.83.
proc bar {kind y} {
    global def bar inner_end
    set x1 [expr {$inner_end - $bar($kind)}]
    set a [gx $x1]
    set b [gx $inner_end]
    place $def($kind) [expr {min($a, $b)}] [expr {$y - 0.175}] {clockwise 90}
    return [list [expr {$inner_end - 1.37}] [expr {$x1 + 0.83}]]
}

# Head patch, wide enough for via1
proc head {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.17}] [expr {$x + 0.23}] [expr {$y + 0.17}]
}

# Jumper between the heads of two bars at the same x
proc jumper {x y1 y2} {
    rect m1 [expr {$x - 0.23}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.23}] [expr {max($y1, $y2) + 0.17}]
}

# A chain of bars in series at the given y, first bar first, with its
# jumpers outer, inner, outer. Returns the first bar's inner head x.
proc chain {kind ys} {
    set heads {}
    foreach y $ys {lappend heads [bar $kind $y]}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set which [expr {$i % 2 == 0 ? 1 : 0}]
        set x [lindex $heads $i $which]
        jumper $x [lindex $ys $i] [lindex $ys [expr {$i + 1}]]
    }
    return [lindex $heads 0 0]
}

# m1 line from a head to a collector, with its via1
proc to_collector {x y name} {
    global collector
    set c $collector($name)
    head $x $y
    rect m1 $x [expr {$y - 0.15}] [expr {$c + 0.2}] [expr {$y + 0.15}]
    rect m1 [expr {$c - 0.2}] [expr {$y - 0.17}] [expr {$c + 0.2}] [expr {$y + 0.17}]
    via via1 $c $y
}

# ==================================================================
# One stack: deep n-well, FETs, sheets and gate joins
# ==================================================================
# Returns one entry per row: row top, guard ring bottom, stripe
# bottom, top and middle, lower and upper gate bar.
proc stack {kind top name} {
    global fet def pitch port_at

    set nf $fet($kind,nf)
    set w  $fet($kind,w)
    set wg $fet($kind,wg)
    set margin [expr {($pitch - $fet($kind,hg)) / 2.0}]
    set bottom [expr {$top - 5*$pitch}]

    # Deep n-well with its tap ring, and one p-well hole per FET
    set y1 [expr {$bottom + $margin - 1.535}]
    set y2 [expr {$top - $margin + 1.535}]
    set a [gx -1.535]
    set b [gx [expr {$wg + 1.535}]]
    box values [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    units internal
    sky130::deep_nwell_draw
    units microns
    rect nwell -1.535 $y1 [expr {$wg + 1.535}] $y2

    set rows {}
    for {set k 1} {$k <= 5} {incr k} {
        set row_top [expr {$top - ($k - 1)*$pitch}]
        set yr [expr {$row_top - $pitch + $margin}]
        set sb [expr {$yr + 0.785}]
        set st [expr {$sb + $w}]
        set ym [expr {$sb + $w/2.0}]
        set a [gx -0.435]
        set b [gx [expr {$wg + 0.435}]]
        box values [expr {min($a, $b)}] [expr {$yr - 0.435}] [expr {max($a, $b)}] [expr {$yr + $fet($kind,hg) + 0.435}]
        erase nwell

        # FET
        set a [gx 0]
        set b [gx $wg]
        put $def($kind) [expr {min($a, $b)}] $yr

        # Source and drain stripes: even stripes go up, odd ones down
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {0.57 + 0.48*$i}]
            rect m1 [expr {$xc - 0.145}] $sb [expr {$xc + 0.145}] $st
            if {$i % 2 == 0} {
                rect via1 [expr {$xc - 0.13}] [expr {$ym + 0.35}] [expr {$xc + 0.13}] [expr {$st - 0.1}]
            } else {
                rect via1 [expr {$xc - 0.13}] [expr {$sb + 0.1}] [expr {$xc + 0.13}] [expr {$ym - 0.35}]
            }
        }

        # Gate bars over the interleaved poly contacts, joined on m2. Both
        # run to the last finger, since mirroring swaps the fingers' sides.
        set last [expr {0.955 + 0.48*($nf - 1)}]
        set low  [expr {$yr + 0.51}]
        set high [expr {$st + 0.275}]
        rect m1 -1.25 [expr {$low - 0.115}]  $last [expr {$low + 0.115}]
        rect m1 -1.25 [expr {$high - 0.115}] $last [expr {$high + 0.115}]
        foreach y [list $low $high] {
            rect m1 -1.25 [expr {$y - 0.17}] -0.85 [expr {$y + 0.17}]
            via via1 -1.05 $y
        }
        rect m2 -1.2 [expr {$low - 0.17}] -0.9 [expr {$high + 0.17}]
        lappend port_at [list ${name}_g$k m2 -1.05 $ym]

        lappend rows [list $row_top $yr $sb $st $ym $low $high]
    }

    # Sheets (m2): node k spans the lower half of FET k and the upper
    # half of FET k+1; nodes 0 and 5 are the stack's ends.
    for {set k 0} {$k <= 5} {incr k} {
        set y_high [expr {$k == 0 ? $top + 0.6 : [lindex $rows [expr {$k - 1}] 4] - 0.25}]
        set y_low  [expr {$k == 5 ? $bottom - 0.6 : [lindex $rows $k 4] + 0.25}]
        rect m2 0.35 $y_low [expr {$wg - 0.35}] $y_high
        if {$k >= 1 && $k <= 4} {
            lappend port_at [list ${name}_n$k m2 [expr {$wg / 2.0}] [expr {$top - $k*$pitch}]]
        }
    }
    return $rows
}

# ==================================================================
# Resistors of one stack
# ==================================================================
# Slot i of a row holds a bar at row top - 0.435 - 0.83 i. The drain-
# source chain takes slots 0, 1, 10 and 11 so that its ends meet the
# sheets at the gaps between rows.
array set slots {
    ser,gate {3 2}        ser,body {4 5}
    sh,gate  {5 4 3 2}    sh,body  {6 7 8 9}
}

proc slot {row_top i} {
    return [expr {$row_top - 0.435 - 0.83*$i}]
}

proc resistors {kind rows top name} {
    global fet slots pitch inner_end port_at
    set wg $fet($kind,wg)
    set kind_r [expr {$kind eq "ser" ? "r30" : "r100"}]
    set x_via [expr {$inner_end - 1.37}]

    for {set k 1} {$k <= 5} {incr k} {
        set row_top [lindex $rows [expr {$k - 1}] 0]

        # Drain-source chain: outer, long inner (m2), outer jumpers
        set ys {}
        foreach i {0 1 10 11} {lappend ys [slot $row_top $i]}
        foreach y $ys {set heads($y) [bar r100 $y]}
        lassign $ys ya yb yc yd
        jumper [lindex $heads($ya) 1] $ya $yb
        jumper [lindex $heads($yc) 1] $yc $yd
        foreach y [list $yb $yc] {
            head $x_via $y
            via via1 $x_via $y
        }
        rect m2 [expr {$x_via - 0.18}] [expr {$yc - 0.17}] [expr {$x_via + 0.18}] [expr {$yb + 0.17}]

        # Gate chain, first bar to the gate join
        set ys {}
        foreach i $slots($kind,gate) {lappend ys [slot $row_top $i]}
        set x [chain $kind_r $ys]
        set y [lindex $ys 0]
        head $x $y
        rect m1 $x [expr {$y - 0.15}] -0.85 [expr {$y + 0.15}]
        rect m1 -1.25 [expr {$y - 0.17}] -0.85 [expr {$y + 0.17}]
        via via1 -1.05 $y
        to_collector $x [lindex $ys end] ${kind}_g

        # Body chain, first bar to the guard ring
        set ys {}
        foreach i $slots($kind,body) {lappend ys [slot $row_top $i]}
        set x [chain $kind_r $ys]
        set y [lindex $ys 0]
        head $x $y
        rect m1 $x [expr {$y - 0.15}] 0.145 [expr {$y + 0.15}]
        via mcon 0 $y 0.085
        to_collector $x [lindex $ys end] ${kind}_b
        lappend port_at [list [string toupper ${name}_b$k] m1 -0.5 $y]
    }

    # Deep n-well chain: series row 3, or a row below the shunt stack
    if {$kind eq "ser"} {
        set row_top [lindex $rows 2 0]
        set ys {}
        foreach i {6 7 8 9} {lappend ys [slot $row_top $i]}
        set tap_y [lindex $ys 0]
    } else {
        set bottom [expr {[lindex $rows 4 0] - $pitch}]
        set ys {}
        foreach j {1 2 3 4} {lappend ys [expr {$bottom - 0.435 - 0.83*$j}]}
        set tap_y [expr {[lindex $rows 4 1] - 1.565}]
    }
    set x [chain r100 $ys]
    set y [lindex $ys 0]
    head $x $y
    rect m1 $x [expr {$y - 0.15}] -1.42 [expr {$y + 0.15}]
    rect m1 -1.71 [expr {min($y, $tap_y) - 0.15}] -1.42 [expr {max($y, $tap_y) + 0.15}]
    via mcon -1.565 $tap_y 0.085
    to_collector $x [lindex $ys end] vdd
    lappend port_at [list [string toupper ${name}_dnw] m1 -1.9 $y]

    # Landings: each gap's heads reach their sheet through an m3 tongue
    for {set k 0} {$k <= 5} {incr k} {
        set g [expr {$top - $k*$pitch}]
        set ys {}
        if {$k >= 1} {lappend ys [expr {$g + 0.435}]}
        if {$k <= 4} {lappend ys [expr {$g - 0.435}]}
        jumper $x_via [tcl::mathfunc::min $g {*}$ys] [tcl::mathfunc::max $g {*}$ys]
        foreach y $ys {head $x_via $y}
        via via1 $x_via $g
        rect m2 [expr {$inner_end - 2.5}] [expr {$g - 0.25}] [expr {$x_via + 0.23}] [expr {$g + 0.25}]
        via via2 [expr {$inner_end - 2.25}] $g 0.15
        set reach [expr {$k == 1 || $k == 2 ? $wg + 3.4 : $wg - 0.35}]
        rect m3 [expr {$inner_end - 2.6}] [expr {$g - 0.4}] $reach [expr {$g + 0.4}]
        rect via2 0.45 [expr {$g - 0.3}] [expr {$wg - 0.45}] [expr {$g + 0.3}]
    }
}

# ==================================================================
# Hot-end capacitors
# ==================================================================
# C1 from the hot end to node 1, C2 from node 1 to node 2, beside the
# stack. C2's top plate reaches node 1 on m4 around C1.
proc capacitors {kind rows big} {
    global fet def plate side pitch
    set wg $fet($kind,wg)
    set top [lindex $rows 0 0]
    set g1 [expr {$top - $pitch}]
    set g2 [expr {$top - 2*$pitch}]
    set turn [expr {$side > 0 ? "" : "sideways"}]

    foreach {cap g} [list $big $g1 c4 $g2] {
        lassign $plate($cap) pw ph
        set x1 [expr {$wg + 3.2}]
        set a [gx $x1]
        set b [gx [expr {$x1 + $pw}]]
        place $def($cap) [expr {min($a, $b)}] [expr {$g - $ph/2.0}] $turn
    }

    # C1 top to the hot-end plate above it
    set size [expr {[lindex $plate($big) 0] - 1.86}]
    rect m4 [expr {$wg + 3.6}] $g1 [expr {$wg + 3.2 + $size}] [expr {[lindex $rows 0 4] + 0.3}]

    # C2 top to node 1
    rect m4 [expr {$wg + 0.6}] [expr {$g2 - 0.5}] [expr {$wg + 4.0}] [expr {$g2 + 0.5}]
    rect m4 [expr {$wg + 0.6}] [expr {$g2 - 0.5}] [expr {$wg + 1.6}] [expr {$g1 + 0.4}]
    rect via3 [expr {$wg + 0.7}] [expr {$g1 - 0.35}] [expr {$wg + 1.5}] [expr {$g1 + 0.35}]
}

# ==================================================================
# One throw
# ==================================================================
proc throw {name} {
    global fet pitch shunt_top channel collector tap_x edge center ant_top port_at arm

    set ser [stack ser 0.0 ${name}ser]
    set sh  [stack sh $shunt_top ${name}sh]
    resistors ser $ser 0.0 ${name}ser
    resistors sh  $sh  $shunt_top ${name}sh
    capacitors ser $ser c8
    capacitors sh  $sh  c7

    set wg  $fet(ser,wg)
    set wgs $fet(sh,wg)
    lassign [lindex $ser 0] - - -   st1  ym1
    lassign [lindex $ser 4] - - sb5 -    ym5
    lassign [lindex $sh 0]  - - -   st1s ym1s
    lassign [lindex $sh 4]  - - -   -    ym5s

    # ANT plate over the series hot end
    rect m3 0.35 [expr {$ym1 + 0.25}] [expr {$wg - 0.35}] 0.4
    rect m4 0.35 [expr {$ym1 + 0.25}] $center $ant_top
    rect m5 0.35 [expr {$ym1 + 0.25}] $center $ant_top
    foreach layer {via2 via3 via4} {
        rect $layer 0.45 [expr {$ym1 + 0.35}] [expr {$wg - 0.45}] [expr {$st1 - 0.1}]
    }

    # Port plate joining the series cold end and the shunt hot end
    set port_low  [expr {$ym1s + 0.25}]
    set port_high [expr {$ym5 - 0.25}]
    rect m3 0.35 $sb5 [expr {$wg - 0.35}] $port_high
    rect m3 0.35 $port_low [expr {$wgs - 0.35}] $st1s
    rect m4 0.35 $port_low [expr {$wg - 0.35}] $port_high
    rect m5 $edge $port_low [expr {$wg - 0.35}] $port_high
    foreach layer {via2 via3 via4} {
        rect $layer 0.45 [expr {$sb5 + 0.1}] [expr {$wg - 0.45}] [expr {$ym5 - 0.35}]
        rect $layer 0.45 [expr {$ym1s + 0.35}] [expr {$wgs - 0.45}] [expr {$st1s - 0.1}]
    }
    set port_y [expr {($port_low + $port_high) / 2.0}]
    lappend port_at [list [string toupper $name] m5 [expr {$edge + 1.0}] $port_y]

    # VSS strap from the shunt cold end down to its pin at the bottom edge.
    # The strap stays off the channel's VSS line, which holds the substrate
    # taps, so the shunt current returns through its own pin.
    set vss [dict get $channel VSS]
    set cold_low  [expr {$shunt_top - 5*$pitch - 0.6}]
    set cold_high [expr {$ym5s - 0.25}]
    set strap_low [expr {$vss - 0.4}]
    rect m3 0.35 $cold_low  [expr {$wgs - 0.35}] $cold_high
    rect m4 0.35 $strap_low [expr {$wgs - 0.35}] $cold_high
    rect m5 0.35 $strap_low [expr {$wgs - 0.35}] $cold_high
    foreach layer {via2 via3 via4} {
        rect $layer 0.45 [expr {$cold_low + 0.1}] [expr {$wgs - 0.45}] [expr {$ym5s - 0.35}]
    }
    lappend port_at [list [string toupper ${name}sh_vss] m5 [expr {$wgs / 2.0}] [expr {$strap_low + 0.5}]]

    # Collectors down to their channel lines
    set lines [dict create ser_g G$arm(ser,$name) ser_b B$arm(ser,$name) \
                           sh_g G$arm(sh,$name) sh_b B$arm(sh,$name) vdd VDD]
    set tops [dict create ser_g [slot 0.0 2] ser_b [slot 0.0 5] \
                          sh_g [slot $shunt_top 2] sh_b [slot $shunt_top 9] \
                          vdd [slot [expr {-2*$pitch}] 9]]
    dict for {key line} $lines {
        set c $collector($key)
        set y [dict get $channel $line]
        rect m2 [expr {$c - 0.2}] [expr {$y - 0.3}] [expr {$c + 0.2}] [expr {[dict get $tops $key] + 0.17}]
        via via2 $c $y 0.15
    }

    # Substrate taps along the outer edge, tied to VSS
    set tap_top 1.0
    rect psd [expr {$tap_x - 0.3}] [expr {$vss + 1.2}] [expr {$tap_x + 0.3}] $tap_top
    rect psc [expr {$tap_x - 0.085}] [expr {$vss + 1.4}] [expr {$tap_x + 0.085}] [expr {$tap_top - 0.2}]
    rect li  [expr {$tap_x - 0.2}] [expr {$vss + 1.2}] [expr {$tap_x + 0.2}] $tap_top
    rect mcon [expr {$tap_x - 0.085}] [expr {$vss + 1.4}] [expr {$tap_x + 0.085}] [expr {$tap_top - 0.2}]
    rect m1  [expr {$tap_x - 0.2}] [expr {$vss + 1.2}] [expr {$tap_x + 0.2}] $tap_top
    rect via1 [expr {$tap_x - 0.13}] [expr {$vss + 1.4}] [expr {$tap_x + 0.13}] [expr {$tap_top - 0.2}]
    rect m2  [expr {$tap_x - 0.2}] [expr {$vss - 0.4}] [expr {$tap_x + 0.2}] $tap_top
    via via2 $tap_x $vss 0.15

    # Channel lines
    dict for {line y} $channel {
        rect m3 $edge [expr {$y - 0.4}] $center [expr {$y + 0.4}]
    }
}

# ==================================================================
# Core
# ==================================================================
array set arm {ser,tx A  sh,tx B  ser,rx B  sh,rx A}
set port_at {}

set side 1
throw tx
set side -1
throw rx

# Ports, and the inner nets that benches probe
foreach entry $port_at {
    lassign $entry name layer x y
    set side [expr {[string match -nocase tx* $name] ? 1 : -1}]
    tag $name $layer [gx $x] $y
}
tag ANT m5 0 [expr {$ant_top - 0.5}]
dict for {line y} $channel {
    tag $line m3 [expr {$edge - $center + 0.3}] $y
}

select top cell
gds write $out/gastack_core.gds

# ==================================================================
# Extraction
# ==================================================================
# Magic's capacitance of a flat copy, as the sign-off extracts it. The
# well junctions it holds as fixed area terms (0.12 fF/um2) are listed
# so that gastack_core_pex.py can take them out; the kit's diodes stand
# in for them one level up, in gastack_switch.
flatten gastack_core_flat
load gastack_core_flat
cd $out
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o gastack_core_magic.spice
cd [file dirname [file dirname [pwd]]]

set file [open $out/gastack_core_junctions.txt w]
foreach name {txser rxsh rxser txsh} {
    set kind [expr {[string match *ser $name] ? "ser" : "sh"}]
    set wg $fet($kind,wg)
    set hg $fet($kind,hg)
    set hole [expr {($wg + 0.87) * ($hg + 0.87)}]
    for {set k 1} {$k <= 5} {incr k} {
        puts $file [format "junction %s %s %.3f" [string toupper ${name}_b$k] [string toupper ${name}_dnw] $hole]
    }
    # Deep n-well and the n-well ring that overhangs it by 0.4 um
    set margin [expr {($pitch - $hg) / 2.0}]
    set width  [expr {$wg + 3.07 + 0.8}]
    set height [expr {5*$pitch - 2*$margin + 3.07 + 0.8}]
    puts $file [format "junction %s VSS %.3f" [string toupper ${name}_dnw] [expr {$width * $height}]]
}
close $file

# ==================================================================
# RF wiring estimate
# ==================================================================
# TX to ANT and ANT to RX are mirror images, so the TX throw is
# measured once. Metal runs from the port to the near edge of the via
# array plus a third of the array, where the current spreads into it.
# Finger metal counts the stripes (a third of their length) and the
# via1 up to the sheets; licon and mcon are part of the FET model.
set side 1

# Via2 to via4 under a plate
proc via_stack {path width height} {
    foreach {layer model} {via4 mrcvia4 via3 mrcvia3 via2 mrcvia2} {
        vias $path $model [cuts $layer $width $height]
    }
}

# Sheets between the FETs of a stack, and each FET's stripes and via1
proc stack_metal {path kind} {
    global fet pitch
    set nf $fet($kind,nf)
    set w  $fet($kind,w)
    for {set k 1} {$k <= 4} {incr k} {
        wire $path sky130_fd_pr__res_generic_m2 [expr {$fet($kind,wg) - 0.7}] $pitch
    }
    set half [expr {$w/2.0 - 0.45}]
    for {set k 1} {$k <= 5} {incr k} {
        foreach stripes [list [expr {$nf/2 + 1}] [expr {$nf/2}]] {
            vias $path mrcvia [expr {$stripes * [cuts via1 0.26 $half]}]
            wire $path sky130_fd_pr__res_generic_m1 0.29 [expr {$w / 3.0}] $stripes
        }
    }
}

# Middle of FET 1 of a stack whose top is at the given y
proc middle {kind top} {
    global fet pitch
    return [expr {$top - $pitch + ($pitch - $fet($kind,hg)) / 2.0 + 0.785 + $fet($kind,w)/2.0}]
}

# Series path: port feed, via stack, stack
set wg  $fet(ser,wg)
set w   $fet(ser,w)
set ym1  [middle ser 0.0]
set ym5  [expr {$ym1 - 4*$pitch}]
set sb5  [expr {$ym5 - $w/2.0}]
set ym1s [middle sh $shunt_top]
set low  [expr {$ym1s + 0.25}]
set high [expr {$ym5 - 0.25}]
set spread [expr {($wg - 0.9) / 3.0}]
wire port sky130_fd_pr__res_generic_m5 [expr {$high - $low}] [expr {0.45 - $edge + $spread}]
via_stack port [expr {$wg - 0.9}] [expr {($ym5 - 0.35) - ($sb5 + 0.1)}]
stack_metal port ser

# ANT plate and its via stack
wire ant sky130_fd_pr__res_generic_m5 [expr {$ant_top - $ym1 - 0.25}] [expr {$center - $wg + 0.45 + $spread}]
via_stack ant [expr {$wg - 0.9}] [expr {($ym1 + $w/2.0 - 0.1) - ($ym1 + 0.35)}]

# Shunt stack: hot-end via stack and the stack's own metal. The
# extraction holds each sheet as one node, so this is added at the cold
# end, in series with the ground return, as the series stack's own metal
# is added at its port.
set wgs $fet(sh,wg)
set ws  $fet(sh,w)
set ym5s [expr {$ym1s - 4*$pitch}]
via_stack shunt [expr {$wgs - 0.9}] [expr {($ym1s + $ws/2.0 - 0.1) - ($ym1s + 0.35)}]
stack_metal shunt sh

# Ground return: cold-end via stack and the strap down to its pin
set cold_low  [expr {$shunt_top - 5*$pitch - 0.6}]
set strap_low [expr {[dict get $channel VSS] - 0.4}]
set height [expr {($ym5s - 0.35) - ($cold_low + 0.1)}]
wire ground sky130_fd_pr__res_generic_m5 [expr {$wgs - 0.7}] [expr {$cold_low + 0.1 - $strap_low + $height/3.0}]
via_stack ground [expr {$wgs - 0.9}] $height

# Sheet resistance (ohm/sq) and via resistance (ohm) at tt, for the log
array set typical {
    sky130_fd_pr__res_generic_m1 0.125  sky130_fd_pr__res_generic_m2 0.125
    sky130_fd_pr__res_generic_m5 0.0275 mrcvia 4.5  mrcvia2 3.41
    mrcvia3 3.41  mrcvia4 0.38
}
proc typical {element} {
    lassign $element model wide long count
    if {$wide > 0} {
        return [expr {$::typical($model) * $long / $wide / $count}]
    }
    return [expr {$::typical($model) / $count}]
}

# Each subcircuit runs from its outer node (port or VSS pin) inward. A
# shunt path is the ground return and the stack in series, each its own
# subcircuit, so that the rf bench can print the return alone.
set file [open $out/gastack_core_wiring.spice w]
puts $file "* gastack_core_wiring.spice   RF wiring estimate of the drawn core"
puts $file "* Written by layout/gastack_core.tcl from the drawn widths, lengths and"
puts $file "* via counts: metal as the kit's res_generic_m* (w and l in um, as in the"
puts $file "* kit's netlists), vias as its mrcvia*."
foreach {path part} {tx port  rx port  ant ant  ground ground  shunt shunt} {
    puts $file "\n.subckt gastack_core_wire_$path outer inner"
    set node outer
    set n 0
    set total 0.0
    foreach element $wires($part) {
        lassign $element model wide long count
        incr n
        set next [expr {$n == [llength $wires($part)] ? "inner" : "w$n"}]
        if {$wide > 0} {
            puts $file [format "R%d %s %s %s w=%.3f l=%.3f m=%d" $n $node $next $model $wide $long $count]
        } else {
            puts $file [format "R%d %s %s %s m=%d" $n $node $next $model $count]
        }
        set total [expr {$total + [typical $element]}]
        set node $next
    }
    puts $file ".ends gastack_core_wire_$path"
    set ohms($path) $total
    puts [format "WIRING %s %.3f ohm at tt" $path $total]
}
foreach path {txsh rxsh} {
    puts $file "\n.subckt gastack_core_wire_$path outer inner"
    puts $file "X1 outer middle gastack_core_wire_ground"
    puts $file "X2 middle inner gastack_core_wire_shunt"
    puts $file ".ends gastack_core_wire_$path"
    puts [format "WIRING %s %.3f ohm at tt" $path [expr {$ohms(ground) + $ohms(shunt)}]]
}
close $file

quit -noprompt
