# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bias.tcl
# run from build/layout, writes bias.gds and the .mag views there

source ../../layout/primitives.tcl

# device sizes, as in circuits/bias.sp
# every 20 um pfet is drawn as two 10 um fingers round its drain, so that each leg is one unit of its row
set mirror_w 24
set mirror_l 1
set leg_w 10
set leg_l 1
set diode_w 10
set diode_l 1
set diode_nf 4
set res_w 1.41
set res_l 9

set gap 0.53
set track 0.65

# second-metal tracks in bands, one net a track
proc band {name y nets} {
    global bands track
    set bands($name) [list $y $nets]
    return [expr {$y + $track * [llength $nets]}]
}

proc has_track {band net} {
    global bands
    return [expr {$net in [lindex $bands($band) 1]}]
}

proc track_y {band net} {
    global bands track
    lassign $bands($band) y nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "net $net has no track in band $band"
    }
    return [expr {$y + ($index + 0.5) * $track}]
}

# a piece of first metal from low to high, taken to its track by a stub and a via
proc terminal {band net x low high {width 0.23}} {
    global reach
    set y [track_y $band $net]
    if {$y > $high} {
        rect m1 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $y
    } elseif {$y < $low} {
        rect m1 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $high
    }
    via1 $x $y
    lappend reach($band,$net) $x
}

# third-metal columns join the tracks of a net in the bands listed
proc column {net x bands} {
    global columns
    lappend columns($net) [list $x $bands]
}

# a gate bar or a tap strip up to a column
proc landing {net x y} {
    global levels
    via1 $x $y
    via2 $x $y
    lappend levels($net,$x) $y
}

proc rail_via {net x y} {
    global levels
    via3 $x $y
    lappend levels($net,$x) $y
}

proc route {} {
    global reach columns levels
    foreach net [array names columns] {
        foreach entry $columns($net) {
            lassign $entry x list
            foreach band $list {
                set y [track_y $band $net]
                via2 $x $y
                lappend reach($band,$net) $x
                lappend levels($net,$x) $y
            }
        }
    }
    foreach key [array names reach] {
        lassign [split $key ,] band net
        set y [track_y $band $net]
        set xs [lsort -real $reach($key)]
        rect m2 [expr {[lindex $xs 0] - 0.14}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.14}] [expr {$y + 0.19}]
    }
    foreach key [array names levels] {
        lassign [split $key ,] net x
        set ys [lsort -real $levels($key)]
        rect m3 [expr {$x - 0.21}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.21}] [expr {[lindex $ys end] + 0.3}]
    }
}

# n or p taps along a strip, contacted over its length
proc tap_strip {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect ${kind}sc [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
        rect li [expr {$x1 + 0.17}] [expr {$y - 0.085}] [expr {$x2 - 0.17}] [expr {$y + 0.085}]
        rect viali [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
        rect m1 [expr {$x1 + 0.19}] [expr {$y - 0.145}] [expr {$x2 - 0.19}] [expr {$y + 0.145}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect ${kind}sc [expr {$x - 0.085}] [expr {$y1 + 0.25}] [expr {$x + 0.085}] [expr {$y2 - 0.25}]
        rect li [expr {$x - 0.085}] [expr {$y1 + 0.17}] [expr {$x + 0.085}] [expr {$y2 - 0.17}]
        rect viali [expr {$x - 0.085}] [expr {$y1 + 0.25}] [expr {$x + 0.085}] [expr {$y2 - 0.25}]
        rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.19}] [expr {$x + 0.145}] [expr {$y2 - 0.19}]
    }
}

# units left to right from x, each {nf strip_nets} on a diffusion of its own, or {nf {}} for a dummy
# on the rail; the gates share one bar, which the strips on the gate net join, and the landing height
# on the bar, the strips of each unit and the right edge are returned
proc unit_row {type w l topc y x band gate rail units} {
    global geometry gap
    set fingers {}
    set diodes {}
    set all_strips {}
    foreach unit $units {
        lassign $unit nf nets
        set name [device $type $w $l $nf $topc [expr {1 - $topc}]]
        set g $geometry($name)
        set strips [dict get $g strips]
        set half [expr {0.145 - [lindex $strips 0]}]
        set cx [expr {$x + $half}]
        place $name $cx $y
        set low [expr {$y + [dict get $g low]}]
        set high [expr {$y + [dict get $g high]}]
        set pad [expr {$y + ($topc ? [dict get $g gate_high] : [dict get $g gate_low])}]
        set placed {}
        foreach strip $strips {
            lappend placed [expr {$cx + $strip}]
        }
        lappend all_strips $placed
        if {$nets eq ""} {
            set bottom [expr {$topc ? $low - 0.06 : $pad - 0.115}]
            set top [expr {$topc ? $pad + 0.115 : $high + 0.06}]
            rect m1 [expr {[lindex $placed 0] - 0.115}] $bottom [expr {[lindex $placed end] + 0.115}] $top
            terminal $band $rail $cx $bottom $top
        } else {
            foreach strip $placed net $nets {
                if {$net eq $gate} {
                    lappend diodes [list $strip $low $high $pad]
                }
                if {[has_track $band $net]} {
                    terminal $band $net $strip $low $high
                }
            }
            foreach finger [dict get $g fingers] {
                lappend fingers [expr {$cx + $finger}]
            }
        }
        set right_edge [expr {$cx + $half}]
        set x [expr {$right_edge + $gap}]
    }

    set half_gate [expr {[dict get $g gate_width] / 2.0}]
    set left [expr {[lindex $fingers 0] - $half_gate}]
    set right [expr {[lindex $fingers end] + $half_gate}]
    if {$topc} {
        rect m1 $left [expr {$pad - 0.115}] $right [expr {$pad + 0.4}]
        set landing [expr {$pad + 0.22}]
    } else {
        rect m1 $left [expr {$pad - 0.4}] $right [expr {$pad + 0.115}]
        set landing [expr {$pad - 0.22}]
    }
    foreach diode $diodes {
        lassign $diode strip low high pad
        if {$topc} {
            rect m1 [expr {$strip - 0.115}] $high [expr {$strip + 0.115}] $pad
        } else {
            rect m1 [expr {$strip - 0.115}] $pad [expr {$strip + 0.115}] $low
        }
    }
    return [dict create landing $landing strips $all_strips right $right_edge]
}

# single devices with the gate contact below, left to right from x; an item is
# {type w l left_net gate_net right_net}
proc small_row {x baseline items} {
    global geometry
    foreach item $items {
        lassign $item type w l left gate right
        set name [device $type $w $l 1 0 1]
        set g $geometry($name)
        lassign [dict get $g strips] left_x right_x
        set half [expr {0.145 - $left_x}]
        set cx [expr {$x + $half}]
        set y [expr {$baseline - [dict get $g low]}]
        place $name $cx $y
        set low [expr {$y + [dict get $g low]}]
        set high [expr {$y + [dict get $g high]}]
        terminal drains $left [expr {$cx + $left_x}] $low $high
        terminal drains $right [expr {$cx + $right_x}] $low $high
        set pad [expr {$y + [dict get $g gate_low]}]
        terminal gates $gate $cx [expr {$pad - 0.1}] [expr {$pad + 0.1}] [expr {min([dict get $g gate_width], 0.29)}]
        set x [expr {$cx + $half + 0.5}]
    }
    return [expr {$x - 0.5}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
}

# edit_cell would load a bias.mag left by an earlier run and draw over it
file delete bias.mag
edit_cell bias

# floorplan, bottom to top: start-up and clamps, the nfet row, the pfet row with the tail-line diode
# and the resistor beside it
set rail_width 2.0
set baseline 3.0
set x0 1.2

# start-up, inverter and clamps
# the tail-line clamp is four 1 um devices, as tall as the rest
set pfets {
    {pfet_01v8 1 0.15 pdb pd vdda}
    {pfet_01v8 1 0.15 vdda pdb pg}
    {pfet_01v8 0.42 6 vdda pd sense}
}
set nfets {
    {nfet_01v8 0.5 0.15 pdb pd vssa}
    {nfet_01v8 1 0.15 vssa pdb inject}
    {nfet_01v8 1 0.5 inject sense pg}
    {nfet_01v8 0.42 0.15 vssa pd sense}
    {nfet_01v8 1 0.15 vssa pd n1}
    {nfet_01v8 1 0.15 vssa pd nbias}
    {nfet_01v8 1 0.15 nbias pd vssa}
    {nfet_01v8 1 0.15 vssa pd nbias}
    {nfet_01v8 1 0.15 nbias pd vssa}
}
set tallest [tcl::mathfunc::max {*}[lmap item [concat $pfets $nfets] {lindex $item 1}]]
band gates 0.3 {pd pdb sense}
set y [band drains [expr {$baseline + $tallest + 0.6}] {vssa vdda pdb inject pg n1 nbias sense}]
set tap_x 3.0
tap_strip n [expr {$tap_x - 0.25}] $baseline [expr {$tap_x + 0.25}] [expr {$baseline + 1.0}]
terminal drains vdda $tap_x [expr {$baseline + 0.19}] [expr {$baseline + 0.81}] 0.29
set island_right [expr {[small_row [expr {$tap_x + 0.75}] $baseline $pfets] + 0.5}]
rect nwell [expr {$tap_x - 0.6}] [expr {$baseline - 0.9}] $island_right [expr {$baseline + 1.6}]
small_row [expr {$island_right + 1.0}] $baseline $nfets

# substrate taps below and above the nfet row, which is too long for taps at its ends alone
set low_tap [expr {$y + 0.5}]
set yn [expr {$low_tap + 12.9}]
set high_tap [expr {$yn + 13.05}]

# nfet row of mn2 (k) round mn1 (a) on one centroid, the detector at the end and a dummy at each side
# every unit has a diffusion of its own, so that all see the same edges
band mirror [expr {$yn - 1.3}] {vssa ns pg sense}
set k {2 {ns pg ns}}
set a {2 {vssa n1 vssa}}
set nrow [unit_row nfet_01v8_lvt $mirror_w $mirror_l 1 $yn $x0 mirror n1 vssa \
    [list {1 {}} $k $k $a $k $k $k $k $a $k $k {1 {sense vssa}} {1 {}}]]

# pfet row of the tail-line legs (c) round mp1 and mp2, in an n-well tapped along its top
# the nfet row's gate bar, the upper substrate tap and the well's edge lie between the rows
set yp [expr {$yn + 19.6}]
band top [expr {$yp - 1.3}] {vdda n1 nbias vssa}
set c {2 {vdda nbias vdda}}
set prow [unit_row pfet_01v8 $leg_w $leg_l 0 $yp $x0 top pg vdda \
    [list {1 {}} $c $c {2 {vdda n1 vdda}} $c {2 {vdda pg vdda}} $c $c {1 {}}]]
set well_right [expr {[dict get $prow right] + 0.5}]
set n_tap [expr {$yp + 5.9}]
rect nwell 0.7 [expr {$yp - 5.8}] $well_right [expr {$yp + 6.5}]
tap_strip n $x0 [expr {$n_tap - 0.25}] [expr {$well_right - 0.5}] [expr {$n_tap + 0.25}]

# tail-line diode
set diode [unit_row nfet_01v8 $diode_w $diode_l 1 $yp [expr {$well_right + 0.5}] top nbias vssa \
    [list [list $diode_nf {vssa nbias vssa nbias vssa}]]]
set diode_x [lindex [dict get $diode strips] 0 2]

# resistor between two dummies, shorted by first metal over their whole length, with the bottom
# heads of all three joined on vssa
set name [resistor res_high_po_1p41 $res_w $res_l 3]
set g $geometry($name)
set pitch [lindex [dict get $g segments] end]
set xr [expr {[dict get $diode right] + 0.8 + $pitch + $res_w / 2.0}]
place $name $xr $yp
set top [expr {$yp + [dict get $g top]}]
set bottom [expr {$yp + [dict get $g bottom]}]
foreach side {-1 1} {
    set x [expr {$xr + $side * $pitch}]
    rect m1 [expr {$x - 0.655}] $bottom [expr {$x + 0.655}] $top
    terminal top vssa $x $bottom $top
}
rect m1 [expr {$xr - $pitch - 0.655}] $bottom [expr {$xr + $pitch + 0.655}] [expr {$yp - [dict get $g head] - 0.155}]
set width [expr {$xr + $pitch + $res_w / 2.0 + 1.15}]

tap_strip p 0.5 [expr {$low_tap - 0.25}] [expr {$width - 0.8}] [expr {$low_tap + 0.25}]
tap_strip p 0.5 [expr {$high_tap - 0.25}] [expr {$xr - $pitch - 1.26}] [expr {$high_tap + 0.25}]

# columns
set n1_x [lindex [dict get $prow strips] 3 1]
set pg_x [lindex [dict get $prow strips] 5 1]
set sense_x [lindex [dict get $nrow strips] 11 0]
set nbias_x [expr {$width - 0.5}]
column vssa 0.8 {drains mirror}
column vssa $diode_x {drains mirror top}
column vdda 2.0 {drains top}
column n1 $n1_x {drains top}
column pg $pg_x {drains mirror}
column pdb [expr {$island_right + 0.2}] {gates drains}
column sense $sense_x {gates drains mirror}
column ns $xr {mirror}
column nbias $nbias_x {drains top}
landing n1 $n1_x [dict get $nrow landing]
landing pg $pg_x [dict get $prow landing]
landing ns $xr [expr {$yp + 5.5}]
foreach x [list 0.8 $diode_x] {
    landing vssa $x $low_tap
    landing vssa $x $high_tap
    rail_via vssa $x [expr {$rail_width / 2.0}]
}
landing vdda 2.0 $n_tap
rail_via vdda 2.0 $n_tap

# pd track out to the left edge for its pin
lappend reach(gates,pd) 0.14
route

# rails and ports
set rail_low [expr {$yp + 5.0}]
pin vdda m4 0 $rail_low $width [expr {$rail_low + $rail_width}] 1
pin vssa m4 0 0 $width $rail_width 2
set pd_y [track_y gates pd]
pin pd m2 0 [expr {$pd_y - 0.19}] 1.0 [expr {$pd_y + 0.19}] 3
set nbias_y [track_y top nbias]
pin nbias m3 [expr {$nbias_x - 0.21}] [expr {$nbias_y - 4.0}] [expr {$nbias_x + 0.21}] [expr {$nbias_y + 0.3}] 4

save bias
gds write bias.gds

select top cell
lassign [box values] left bottom right top
puts "bias: [format %.2f [magic::i2u [expr {$right - $left}]]] um x [format %.2f [magic::i2u [expr {$top - $bottom}]]] um"
quit -noprompt
