# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl
# run from build/layout, writes core.gds and the .mag views there

# device sizes, as in circuits/preamp.sp, strongarm.sp, srlatch.sp and ladder.sp
set pair_w 24
set pair_l 1
set load_w 1.41
set load_l 82.6
set load_segments 4
set tail_w 18
set tail_l 1
set sa_tail_w 0.7
set sa_tail_l 0.7
set sa_in_w 8
set sa_in_l 0.5
set sa_latch_w 2
set sa_latch_l 0.3
set sa_reset_w 1
set sa_reset_l 0.15
set sr_w 0.42
set sr_l 0.15
set ladder_w 6
set ladder_l 3.9
set switch_w 480
set switch_l 0.15
set switch_nf 48
set rest_w 0.35
set rest_l 40
set rest_segments 6
set inverter_n_w 1
set inverter_p_w 2
set inverter_l 0.15

# tap capacitor of circuits/slice.sp, drawn only where the slice has one
proc slice_capacitor {} {
    set file [open ../../circuits/slice.sp]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[regexp {^xtapcap\s+vref\s+vssa\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)} $line -> w l]} {
            return [list $w $l]
        }
    }
    return {0 0}
}
lassign [slice_capacitor] tap_cap_w tap_cap_l

# the second tap capacitor, stacked on the first, with its bottom plate on the tap
proc stacked_capacitor {} {
    set file [open ../../circuits/slice.sp]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[regexp {^xtapcap2\s+vssa\s+vref\s+sky130_fd_pr__cap_mim_m3_2\s+w=([0-9.]+)\s+l=([0-9.]+)} $line -> w l]} {
            return [list $w $l]
        }
    }
    return {0 0}
}
lassign [stacked_capacitor] stacked_cap_w stacked_cap_l

# floorplan
# the tap capacitor's bottom plate carries the kit's contact strip on one side and must stay
# 1.34 um from the next plate's top plate, so a capacitor widens the unit
set pitch [expr {max(18.0, $tap_cap_w + 3.2)}]
set units 63
set track 0.6
set gap 0.5
set spine_width 8.0
set clock_width 6.0
set centre [expr {$pitch / 2.0}]

# m3 column of each net, as a multiple of 0.9 um from the unit centre
set column_slot {
    tail 0 vin -1 tap 1 outp -2 outn 2 decn -3 decp 3 drainp -4 drainn 4
    q -5 qb 5 ck_l -6 ck_r 6 vssa_l -7 vssa_r 7 vdda -8 nbias 8
}

source ../../layout/primitives.tcl

# wiring of one unit
# every terminal is a piece of first metal that reaches the track of its net in one band by a
# vertical stub, tracks are second metal, and nets that leave a band go up a third-metal column
proc band {name y nets {spacing ""}} {
    global bands track
    if {$spacing eq ""} {
        set spacing $track
    }
    set bands($name) [list $y $spacing $nets]
    return [expr {$y + $spacing * [llength $nets]}]
}

# a track named left/right carries two mirrored nets, one on each side of the centre
proc track_y {name net} {
    global bands
    lassign $bands($name) y spacing nets
    set index 0
    foreach entry $nets {
        if {$net in [split $entry /]} {
            return [expr {$y + ($index + 0.5) * $spacing}]
        }
        incr index
    }
    error "net $net has no track in band $name"
}

proc net {name kind} {
    global dummy
    if {!$dummy} {
        return $name
    }
    return [expr {$kind eq "pfet" ? "vdda" : "vssa"}]
}

proc terminal {band net x low high {width 0.23}} {
    global terminals
    lappend terminals [list $band $net $x $low $high $width]
}

proc column_point {net y} {
    global points
    lappend points($net) $y
}

proc column_x {net} {
    global column_slot centre
    return [expr {$centre + 0.9 * [dict get $column_slot $net]}]
}

proc route_unit {} {
    global terminals points bands
    array set reach {}
    array set extent {}
    foreach item $terminals {
        lassign $item band net x low high width
        set y [track_y $band $net]
        if {$y > $high} {
            rect m1 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $y
        } elseif {$y < $low} {
            rect m1 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $high
        }
        via1 $x $y
        lappend reach($band,$net) $x
    }
    set nets {}
    foreach key [array names reach] {
        lassign [split $key ,] band net
        dict lappend nets $net $band
    }
    dict for {net list} [dict create {*}[array get points]] {
        if {![dict exists $nets $net]} {
            dict set nets $net {}
        }
    }
    dict for {net list} $nets {
        set columns {}
        if {$net in {vssa ck}} {
            set columns [list [column_x ${net}_l] [column_x ${net}_r]]
        } elseif {[llength $list] > 1 || [info exists points($net)]} {
            set columns [list [column_x $net]]
        }
        set levels {}
        if {[info exists points($net)]} {
            set levels $points($net)
        }
        foreach band $list {
            set y [track_y $band $net]
            set pads $reach($band,$net)
            foreach x $columns {
                # a via2 close to a via1 of the same track is stacked on it
                set at $x
                foreach v $reach($band,$net) {
                    if {abs($v - $x) < 0.27} {
                        set at $v
                    }
                }
                via2 $at $y
                lappend pads $at
            }
            set pads [lsort -real -unique $pads]
            set extent($band,$y,$net) [list [lindex $pads 0] [lindex $pads end]]
            rect m2 [expr {[lindex $pads 0] - 0.13}] [expr {$y - 0.13}] \
                [expr {[lindex $pads end] + 0.13}] [expr {$y + 0.13}]
            foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
                if {$b - $a < 0.65} {
                    rect m2 [expr {$a - 0.14}] [expr {$y - 0.19}] [expr {$b + 0.14}] [expr {$y + 0.19}]
                }
            }
            lappend levels $y
        }
        if {[llength $columns] && [llength $levels] > 1} {
            set levels [lsort -real $levels]
            set low [expr {[lindex $levels 0] - 0.3}]
            set high [expr {[lindex $levels end] + 0.3}]
            foreach x $columns {
                rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
                foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] {
                    if {$b - $a < 0.8} {
                        rect m3 [expr {$x - 0.21}] [expr {$a - 0.19}] [expr {$x + 0.21}] [expr {$b + 0.19}]
                    }
                }
            }
        }
    }

    # nets that share a track must stay apart
    foreach key [array names extent] {
        lassign [split $key ,] band y net
        foreach other [array names extent "$band,$y,*"] {
            set other_net [lindex [split $other ,] 2]
            if {$other_net eq $net} {
                continue
            }
            lassign $extent($key) low high
            lassign $extent($other) other_low other_high
            if {$low < $other_high + 0.6 && $other_low < $high + 0.6} {
                error "nets $net and $other_net meet on a shared track of band $band"
            }
        }
    }
}

# device rows
proc fet {type x baseline left gate right w l gate_band diffusion_band} {
    set up [string match n* $type]
    set name [device $type $w $l 1 $up [expr {1 - $up}]]
    global geometry
    set g $geometry($name)
    set y [expr {$baseline - [dict get $g low]}]
    place $name $x $y
    set kind [expr {[string match p* $type] ? "pfet" : "nfet"}]
    set low [expr {$y + [dict get $g low]}]
    set high [expr {$y + [dict get $g high]}]
    lassign [dict get $g strips] left_x right_x
    terminal $diffusion_band [net $left $kind] [expr {$x + $left_x}] $low $high
    terminal $diffusion_band [net $right $kind] [expr {$x + $right_x}] $low $high
    set pad [expr {$y + ($up ? [dict get $g gate_high] : [dict get $g gate_low])}]
    terminal $gate_band [net $gate $kind] $x [expr {$pad - 0.1}] [expr {$pad + 0.1}] \
        [expr {min([dict get $g gate_width], 0.29)}]
    return [expr {$y + ($up ? [dict get $g gate_high] + 0.12 : [dict get $g high] + 0.06)}]
}

proc row {type baseline devices gate_band diffusion_band} {
    global centre gap
    set widths {}
    foreach item $devices {
        lassign $item name left gate right w l
        lappend widths [expr {$l + 0.58}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {$centre - $total / 2.0}]
    set top $baseline
    foreach item $devices width $widths {
        lassign $item name left gate right w l
        set x [expr {$x + $width / 2.0}]
        set top [expr {max($top, [fet $type $x $baseline $left $gate $right $w $l $gate_band $diffusion_band])}]
        set x [expr {$x + $width / 2.0 + $gap}]
    }
    return $top
}

proc tap {kind x low high band} {
    set net [expr {$kind eq "n" ? "vdda" : "vssa"}]
    rect ${kind}sd [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    rect ${kind}sc [expr {$x - 0.085}] [expr {$low + 0.25}] [expr {$x + 0.085}] [expr {$high - 0.25}]
    rect li [expr {$x - 0.085}] [expr {$low + 0.17}] [expr {$x + 0.085}] [expr {$high - 0.17}]
    rect viali [expr {$x - 0.085}] [expr {$low + 0.25}] [expr {$x + 0.085}] [expr {$high - 0.25}]
    rect m1 [expr {$x - 0.145}] [expr {$low + 0.19}] [expr {$x + 0.145}] [expr {$high - 0.19}]
    terminal $band $net $x [expr {$low + 0.19}] [expr {$high - 0.19}]
}

proc edge_taps {kind low high band} {
    global pitch
    tap $kind 0.45 $low $high $band
    tap $kind [expr {$pitch - 0.45}] $low $high $band
}

# one slice with the ladder unit that feeds its tap
proc draw_unit {cell is_dummy} {
    global dummy terminals points bands geometry spines pitch centre gap track
    global pair_w pair_l load_w load_l load_segments tail_w tail_l
    global sa_tail_w sa_tail_l sa_in_w sa_in_l sa_latch_w sa_latch_l sa_reset_w sa_reset_l
    global sr_w sr_l ladder_w ladder_l ladder_y ladder_x unit_height spine_width_half tap_y
    global tap_cap_w tap_cap_l stacked_cap_w stacked_cap_l

    set dummy $is_dummy
    set terminals {}
    array unset points
    array unset bands
    edit_cell $cell

    # latch rows
    set y [band nsd 0.6 {vssa qstack/qbstack q/qb decn/decp drainp/drainn tail_sa}]
    set spines(vssa_bottom) [list 0.6 $y]
    set baseline [expr {$y + $gap}]
    set n_devices [list \
        [list qn2 vssa decn qstack $sr_w $sr_l] \
        [list qn1 qstack qb q $sr_w $sr_l] \
        [list latchnp decn decp drainp $sa_latch_w $sa_latch_l] \
        [list inp drainp outp tail_sa $sa_in_w $sa_in_l] \
        [list satail vssa ck tail_sa $sa_tail_w $sa_tail_l] \
        [list inn tail_sa outn drainn $sa_in_w $sa_in_l] \
        [list latchnn drainn decn decp $sa_latch_w $sa_latch_l] \
        [list qbn1 qb q qbstack $sr_w $sr_l] \
        [list qbn2 qbstack decp vssa $sr_w $sr_l]]
    set top [row nfet_01v8 $baseline $n_devices ng nsd]
    edge_taps p $baseline [expr {$baseline + 1.5}] nsd
    set ng_low [expr {$top + $gap}]
    # ck sits between mirrored tracks, so it couples equally into both sides of the latch
    set y [band ng $ng_low {vssa q decn outp ck outn decp qb}]
    set y [band pg $y {vdda q decn ck decp qb}]
    set spines(ck) [list $ng_low $y]
    set baseline [expr {$y + $gap + 0.4}]
    set p_devices [list \
        [list qp1 vdda decn q $sr_w $sr_l] \
        [list qp2 q qb vdda $sr_w $sr_l] \
        [list resetn vdda ck decn $sa_reset_w $sa_reset_l] \
        [list resetdp vdda ck drainp $sa_reset_w $sa_reset_l] \
        [list latchpp vdda decp decn $sa_latch_w $sa_latch_l] \
        [list latchpn decp decn vdda $sa_latch_w $sa_latch_l] \
        [list resetdn drainn ck vdda $sa_reset_w $sa_reset_l] \
        [list resetp decp ck vdda $sa_reset_w $sa_reset_l] \
        [list qbp2 vdda q qb $sr_w $sr_l] \
        [list qbp1 qb decp vdda $sr_w $sr_l]]
    set top [row pfet_01v8 $baseline $p_devices pg psd]
    set well_low [expr {$baseline - 1.2}]
    edge_taps n $baseline [expr {$baseline + 1.5}] psd
    set y [band psd [expr {$top + $gap}] {vdda q/qb decn/decp drainp/drainn}]
    rect nwell 0 $well_low $pitch [expr {$y - 1.5}]
    set spines(vssa_shield) [list [expr {$y - 3.6}] [expr {$y - 0.2}]]

    # preamplifier tail
    set y [band tsd [expr {$y + 1.0}] {vssa tail}]
    set baseline [expr {$y + $gap}]
    set name [device nfet_01v8 [expr {$tail_w / 2.0}] $tail_l 2 1 0]
    set g $geometry($name)
    set ty [expr {$baseline - [dict get $g low]}]
    place $name $centre $ty
    set low [expr {$ty + [dict get $g low]}]
    set high [expr {$ty + [dict get $g high]}]
    foreach x [dict get $g strips] tail_net {vssa tail vssa} {
        terminal tsd [net $tail_net nfet] [expr {$centre + $x}] $low $high
    }
    set pad [expr {$ty + [dict get $g gate_high]}]
    foreach x [dict get $g fingers] {
        terminal tg [net nbias nfet] [expr {$centre + $x}] [expr {$pad - 0.1}] [expr {$pad + 0.1}] 0.29
    }
    edge_taps p $low $high tsd
    set tg_low [expr {$pad + 0.12 + $gap}]
    set y [band tg $tg_low {vssa nbias}]
    set spines(nbias) [list [expr {$tg_low - 0.6}] [expr {$y + 0.4}]]
    if {!$dummy} {
        column_point nbias [expr {[tcl::mathop::+ {*}$spines(nbias)] / 2.0}]
    }

    # loads, in series segments
    set lb_low [expr {$y + 0.8}]
    set y [band lb $lb_low {vssa}]
    set segment_l [expr {double($load_l) / $load_segments}]
    set name [resistor res_high_po_1p41 $load_w $segment_l $load_segments]
    set g $geometry($name)
    set ly [expr {$y + 0.6 - [dict get $g bottom]}]
    set load_low [expr {$ly + [dict get $g bottom]}]
    set load_high [expr {$ly + [dict get $g top]}]
    set head [dict get $g head]
    set segments [dict get $g segments]
    set spread [expr {[lindex $segments end] - [lindex $segments 0]}]
    set offset [expr {$spread / 2.0 + 1.6}]
    foreach side {-1 1} load_net {outp outn} {
        set lx [expr {$centre + $side * $offset}]
        place $name $lx $ly
        set xs {}
        foreach s $segments {
            lappend xs [expr {$lx + $side * $s}]
        }
        set xs [lsort -real -decreasing $xs]
        if {$side < 0} {
            set xs [lsort -real $xs]
        }
        # xs runs from the outer segment (vdda) to the inner one (output)
        set top_low [expr {$ly + $head + 0.1}]
        set bottom_high [expr {$ly - $head - 0.1}]
        for {set j 0} {$j < [llength $xs]} {incr j} {
            set x [lindex $xs $j]
            if {$j == 0} {
                terminal lt [net vdda res] $x $top_low $load_high 0.3
            } elseif {$j == [llength $xs] - 1} {
                terminal lt [net $load_net res] $x $top_low $load_high 0.3
            }
        }
        for {set j 0} {$j + 1 < [llength $xs]} {incr j} {
            set a [lindex $xs $j]
            set b [lindex $xs [expr {$j + 1}]]
            if {$j % 2 == 0} {
                rect m1 $a [expr {$load_low}] $b [expr {$bottom_high}]
                if {$dummy} {
                    terminal lb vssa [expr {($a + $b) / 2.0}] $load_low $bottom_high 0.3
                }
            } else {
                rect m1 $a $top_low $b $load_high
                if {$dummy} {
                    terminal lt vssa [expr {($a + $b) / 2.0}] $top_low $load_high 0.3
                }
            }
        }
    }
    set y [band lt [expr {$load_high + $gap}] {vssa vdda outp/outn}]
    set spines(vdda) [list [expr {$load_low + 2.0}] [expr {$load_high - 2.0}]]
    column_point vdda [expr {[tcl::mathop::+ {*}$spines(vdda)] / 2.0}]

    # input pair, a b b a over b a a b, with a dummy finger at each end
    set p2g_low [expr {$y + 0.8}]
    set y [band p2g $p2g_low {vin tap vssa}]
    set name [device nfet_01v8_lvt $pair_w $pair_l 4 1 1]
    set g $geometry($name)
    set end [device nfet_01v8_lvt $pair_w $pair_l 1 1 1]
    set ge $geometry($end)
    set row_height [expr {[dict get $g gate_high] - [dict get $g gate_low] + 0.23}]
    set row2 [expr {$y + $gap + 0.2 - [dict get $g gate_low] + 0.115}]
    set row1 [expr {$row2 + $row_height + 0.6}]
    set half [expr {[lindex [dict get $g strips] end] + $pair_l / 2.0 + 0.145}]
    set end_x [expr {$half + $gap + ($pair_l + 0.58) / 2.0}]
    foreach row_y [list $row2 $row1] band [list pr2 pr1] gate_band [list p2g p1g] \
        order [list {tap vin vin tap} {vin tap tap vin}] \
        strip_nets [list {outp tail outn tail outp} {outn tail outp tail outn}] {
        place $name $centre $row_y
        band $band [expr {$row_y - 8.0}] {outn tail outp vssa} 4.0
        set low [expr {$row_y + [dict get $g low]}]
        set high [expr {$row_y + [dict get $g high]}]
        foreach x [dict get $g strips] strip_net $strip_nets {
            terminal $band [net $strip_net nfet] [expr {$centre + $x}] $low $high
        }
        set pad [expr {$row_y + ($band eq "pr1" ? [dict get $g gate_high] : [dict get $g gate_low])}]
        foreach x [dict get $g fingers] gate_net $order {
            terminal $gate_band [net $gate_net nfet] [expr {$centre + $x}] \
                [expr {$pad - 0.1}] [expr {$pad + 0.1}] 0.29
        }
        foreach side {-1 1} {
            set x [expr {$centre + $side * $end_x}]
            place $end $x $row_y
            set blob_low [expr {$row_y + [dict get $ge gate_low] - 0.115}]
            set blob_high [expr {$row_y + [dict get $ge gate_high] + 0.115}]
            rect m1 [expr {$x - 0.76}] $blob_low [expr {$x + 0.76}] $blob_high
            terminal $gate_band vssa $x $blob_low $blob_high 0.3
        }
        tap p 0.45 [expr {$row_y - 3.0}] [expr {$row_y + 3.0}] $gate_band
        tap p [expr {$pitch - 0.45}] [expr {$row_y - 3.0}] [expr {$row_y + 3.0}] $gate_band
    }
    set spines(vssa_top) [list [expr {$row2 - 8.0}] [expr {$row1 + 8.0}]]
    set p1g_low [expr {$row1 + [dict get $g gate_high] + 0.115 + $gap + 0.2}]
    set y [band p1g $p1g_low {vssa vin tap}]

    # ladder unit, tap k-1 on the left and tap k on the right
    set name [resistor res_generic_po $ladder_w $ladder_l 1]
    set g $geometry($name)
    set ladder_x [expr {$centre - 3.5}]
    set ladder_y [expr {$y + 0.8 + $ladder_w / 2.0}]
    place $name $ladder_x $ladder_y 90
    set inner [expr {$ladder_l / 2.0 + 0.6}]
    set outer [expr {$ladder_l / 2.0 + 1.9}]
    set bar [expr {$ladder_w / 2.0 - 0.5}]
    if {$dummy} {
        rect m1 [expr {$ladder_x - $outer}] [expr {$ladder_y - $bar}] \
            [expr {$ladder_x + $outer}] [expr {$ladder_y + $bar}]
        terminal p1g vssa $ladder_x [expr {$ladder_y - $bar}] [expr {$ladder_y + $bar}] 0.3
    } else {
        rect m1 0 [expr {$ladder_y - $bar}] [expr {$ladder_x - $inner}] [expr {$ladder_y + $bar}]
        rect m1 [expr {$ladder_x + $inner}] [expr {$ladder_y - $bar}] $pitch [expr {$ladder_y + $bar}]
        set tap_y [expr {$ladder_y - 1.5}]
        column_point tap $tap_y
        column_point vin $ladder_y
    }
    set spines(vin) [list [expr {$ladder_y - $spine_width_half}] [expr {$ladder_y + $spine_width_half}]]
    set unit_height [expr {$ladder_y + 4.5 + 0.6}]

    # tap capacitor above the ladder, top plate on the tap and bottom plate on vssa
    if {!$dummy && $tap_cap_w > 0} {
        set name [capacitor $tap_cap_w $tap_cap_l]
        set g $geometry($name)
        set via_y [expr {$ladder_y + $spine_width_half + 0.8}]
        set plate_low [expr {$via_y + 1.8}]
        set cap_y [expr {$plate_low - [dict get $g low]}]
        place $name [expr {$centre - [dict get $g middle]}] $cap_y
        set tap_x [column_x tap]
        column_point tap $via_y
        via3 $tap_x $via_y
        rect m4 [expr {$tap_x - 0.3}] $via_y [expr {$tap_x + 0.3}] [expr {$plate_low + 1.0}]
        column_point vssa [expr {$plate_low + 0.5}]
        set unit_height [expr {$cap_y + [dict get $g high] + 0.6}]

        # second capacitor over the first, turned so that its plate's contact strip lies on the left,
        # clear of the first's bottom-plate strip, and with its contacts on the right, since the two
        # kinds of mim contact must not cross; its top plate goes down to the first's bottom plate
        # beyond the top edge
        if {$stacked_cap_w > 0} {
            set second [capacitor $stacked_cap_w $stacked_cap_l 2]
            set g2 $geometry($second)
            set centre_y [expr {$cap_y + [dict get $g centre_y]}]
            set second_x [expr {$centre + 0.48}]
            place $second $second_x [expr {$centre_y + [dict get $g2 centre_y]}] 180
            set plate_top [expr {$cap_y + [dict get $g high]}]
            set cap_top [expr {$centre_y + [dict get $g2 top_high]}]
            set drop_x [expr {$second_x - [dict get $g2 contacts]}]
            set drop_y [expr {max($plate_top, $cap_top) + 2.6}]
            rect m3 [expr {$drop_x - 1.0}] [expr {$plate_top - 0.5}] [expr {$drop_x + 1.0}] [expr {$drop_y + 0.8}]
            via3 $drop_x $drop_y
            via4 $drop_x $drop_y
            rect m5 [expr {$drop_x - 1.05}] [expr {$cap_top - 1.0}] [expr {$drop_x + 1.05}] [expr {$drop_y + 1.05}]
            set unit_height [expr {$drop_y + 1.05 + 0.6}]
        }
    }

    # spine contacts
    if {!$dummy} {
        column_point ck [expr {[tcl::mathop::+ {*}$spines(ck)] / 2.0}]
        column_point q 0.3
    }
    foreach rail {vssa_bottom vssa_shield vssa_top} {
        column_point vssa [expr {[tcl::mathop::+ {*}$spines($rail)] / 2.0}]
    }
    route_unit
    global unit_tops
    set unit_tops($cell) $unit_height
    set rails {vdda}
    if {!$dummy} {
        lappend rails nbias vin
        foreach side {ck_l ck_r} {
            via3 [column_x $side] [expr {[tcl::mathop::+ {*}$spines(ck)] / 2.0}]
            via4 [column_x $side] [expr {[tcl::mathop::+ {*}$spines(ck)] / 2.0}]
        }
    }
    foreach net $rails {
        via3 [column_x $net] [expr {[tcl::mathop::+ {*}$spines($net)] / 2.0}]
    }
    foreach rail {vssa_bottom vssa_shield vssa_top} {
        foreach side {vssa_l vssa_r} {
            via3 [column_x $side] [expr {[tcl::mathop::+ {*}$spines($rail)] / 2.0}]
        }
    }
    save $cell
}

set spine_width_half [expr {$spine_width / 2.0}]
draw_unit unit 0
draw_unit unit_dummy 1

# rest string of six segments in series, both ends at the low heads; the low heads' middle is at
# y, strip a (the first) at x, and the strips go right
proc rest_string {x y} {
    global geometry rest_w rest_l rest_segments
    set name [resistor res_high_po_0p35 $rest_w $rest_l $rest_segments]
    set g $geometry($name)
    set segments [dict get $g segments]
    set head [dict get $g head]
    set ry [expr {$y - ([dict get $g bottom] - $head) / 2.0}]
    set rx [expr {$x - [lindex $segments 0]}]
    place $name $rx $ry
    set xs {}
    foreach segment $segments {
        lappend xs [expr {$rx + $segment}]
    }
    for {set j 0} {$j + 1 < [llength $xs]} {incr j} {
        set a [lindex $xs $j]
        set b [lindex $xs [expr {$j + 1}]]
        if {$j % 2 == 0} {
            rect m1 $a [expr {$ry + $head + 0.1}] $b [expr {$ry + [dict get $g top]}]
        } else {
            rect m1 $a [expr {$ry + [dict get $g bottom]}] $b [expr {$ry - $head - 0.1}]
        }
    }
    return [list [lindex $xs 0] [lindex $xs end]]
}

# refp end: the 64th ladder unit and the power-down switch
proc draw_end {} {
    global geometry ladder_w ladder_l ladder_y switch_w switch_l switch_nf end_width
    edit_cell ladder_end
    set name [resistor res_generic_po $ladder_w $ladder_l 1]
    set x 5.0
    place $name $x $ladder_y 90
    set finger_w [expr {double($switch_w) / $switch_nf}]
    set switch [device pfet_01v8 $finger_w $switch_l $switch_nf 1 0]
    set g $geometry($switch)
    set strips [dict get $g strips]
    set first [expr {$x + 6.0}]
    set sx [expr {$first - [lindex $strips 0]}]
    set sy [expr {$ladder_y - ([dict get $g low] + [dict get $g high]) / 2.0}]
    place $switch $sx $sy
    set last [expr {$sx + [lindex $strips end]}]
    set low [expr {$sy + [dict get $g low]}]
    set high [expr {$sy + [dict get $g high]}]
    set top_y [expr {$ladder_y - 2.0}]
    set refp_y [expr {$ladder_y + 2.0}]

    # drain to the ladder, source and well to refp
    set head_x [expr {$x + $ladder_l / 2.0 + 1.1}]
    via1 $head_x $top_y
    set j 0
    foreach strip $strips {
        via1 [expr {$sx + $strip}] [expr {$j % 2 ? $refp_y : $top_y}]
        incr j
    }
    set right [expr {$last + 2.0}]
    rect m2 [expr {$head_x - 0.13}] [expr {$top_y - 0.3}] [expr {$last + 0.13}] [expr {$top_y + 0.3}]
    rect m2 [expr {$sx + [lindex $strips 1] - 0.13}] [expr {$refp_y - 0.3}] $right [expr {$refp_y + 0.3}]

    # gate contacts alternate between the two ends of the fingers at this length
    set link [expr {$first - 1.6}]
    set pad_top [expr {$sy + [dict get $g gate_high]}]
    set pad_bottom [expr {$sy + [dict get $g gate_low]}]
    foreach pad [list $pad_top $pad_bottom] {
        rect m1 [expr {$link - 0.15}] [expr {$pad - 0.115}] $last [expr {$pad + 0.115}]
    }
    rect m1 [expr {$link - 0.15}] $pad_bottom [expr {$link + 0.15}] $pad_top

    # n-well taps at the source potential, one at each end of the fingers
    set left_tap [expr {$first - 0.8}]
    set tx [expr {$last + 1.0}]
    rect nwell [expr {$left_tap - 0.6}] [expr {$low - 0.5}] [expr {$tx + 0.6}] [expr {$high + 0.5}]
    foreach x [list $left_tap $tx] {
        rect nsd [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        rect nsc [expr {$x - 0.085}] [expr {$low + 0.25}] [expr {$x + 0.085}] [expr {$high - 0.25}]
        rect li [expr {$x - 0.085}] [expr {$low + 0.17}] [expr {$x + 0.085}] [expr {$high - 0.17}]
        rect viali [expr {$x - 0.085}] [expr {$low + 0.25}] [expr {$x + 0.085}] [expr {$high - 0.25}]
        rect m1 [expr {$x - 0.145}] [expr {$low + 0.19}] [expr {$x + 0.145}] [expr {$high - 0.19}]
        via1 $x $refp_y
    }

    # rest string from the ladder's top to refp
    lassign [rest_string [expr {$tx + 3.0}] $top_y] first_segment last_segment
    via1 $first_segment $top_y
    rect m2 $last [expr {$top_y - 0.3}] [expr {$first_segment + 0.13}] [expr {$top_y + 0.3}]
    rect m1 [expr {$last_segment - 0.13}] $top_y [expr {$last_segment + 0.13}] $refp_y
    via1 $last_segment $refp_y
    set right [expr {$last_segment + 2.0}]
    rect m2 [expr {$left_tap - 0.13}] [expr {$refp_y - 0.3}] $right [expr {$refp_y + 0.3}]

    # pd up to the wire along the top
    global pd_riser_x
    set pd_riser_x [expr {$link + 0.5}]
    via1 $pd_riser_x $pad_top
    via2 $pd_riser_x $pad_top
    set end_width [expr {$right + 1.0}]
    save ladder_end
    return [list $refp_y $pad_top [expr {$link - 0.15}] $right]
}

# refn end: the switch that opens the ladder's bottom, its gate inverter and the second rest string
proc draw_start {} {
    global geometry ladder_y switch_w switch_l switch_nf spines start_width
    global inverter_n_w inverter_p_w inverter_l pd_drop_x
    edit_cell ladder_start
    set finger_w [expr {double($switch_w) / $switch_nf}]
    set switch [device nfet_01v8_lvt $finger_w $switch_l $switch_nf 1 0]
    set g $geometry($switch)
    set strips [dict get $g strips]
    set first 7.0
    set sx [expr {$first - [lindex $strips 0]}]
    set sy [expr {$ladder_y - ([dict get $g low] + [dict get $g high]) / 2.0}]
    place $switch $sx $sy
    set last [expr {$sx + [lindex $strips end]}]
    set low [expr {$sy + [dict get $g low]}]
    set high [expr {$sy + [dict get $g high]}]
    set bottom_y [expr {$ladder_y + 1.5}]
    set refn_y [expr {$ladder_y - 2.0}]

    # drain to the ladder's bottom, source to refn
    set j 0
    foreach strip $strips {
        via1 [expr {$sx + $strip}] [expr {$j % 2 ? $refn_y : $bottom_y}]
        incr j
    }
    rect m2 [expr {$first - 0.13}] [expr {$bottom_y - 0.3}] $start_width [expr {$bottom_y + 0.3}]

    # gate rails at both ends of the fingers
    set link [expr {$first - 1.6}]
    set pad_top [expr {$sy + [dict get $g gate_high]}]
    set pad_bottom [expr {$sy + [dict get $g gate_low]}]
    foreach pad [list $pad_top $pad_bottom] {
        rect m1 [expr {$link - 0.15}] [expr {$pad - 0.115}] $last [expr {$pad + 0.115}]
    }
    rect m1 [expr {$link - 0.15}] $pad_bottom [expr {$link + 0.15}] $pad_top

    # substrate taps at each end of the fingers, to the vssa spine below
    set left_tap [expr {$first - 0.8}]
    set right_tap [expr {$last + 1.0}]
    set strap_y [expr {$ladder_y + 3.4}]
    foreach x [list $left_tap $right_tap] {
        rect psd [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        rect psc [expr {$x - 0.085}] [expr {$low + 0.25}] [expr {$x + 0.085}] [expr {$high - 0.25}]
        rect li [expr {$x - 0.085}] [expr {$low + 0.17}] [expr {$x + 0.085}] [expr {$high - 0.17}]
        rect viali [expr {$x - 0.085}] [expr {$low + 0.25}] [expr {$x + 0.085}] [expr {$high - 0.25}]
        rect m1 [expr {$x - 0.145}] [expr {$low + 0.19}] [expr {$x + 0.145}] [expr {$high - 0.19}]
        via1 $x $strap_y
    }
    rect m2 [expr {$left_tap - 0.13}] [expr {$strap_y - 0.3}] [expr {$right_tap + 0.13}] [expr {$strap_y + 0.3}]
    set vssa_y [expr {[lindex $spines(vssa_top) 1] - 0.7}]
    rect m1 [expr {$right_tap - 0.145}] $vssa_y [expr {$right_tap + 0.145}] [expr {$low + 0.5}]
    stack $right_tap $vssa_y

    # rest string from refn to the ladder's bottom
    lassign [rest_string [expr {$right_tap + 2.5}] $refn_y] first_segment last_segment
    via1 $first_segment $refn_y
    rect m2 [expr {$sx + [lindex $strips 1] - 0.13}] [expr {$refn_y - 0.3}] [expr {$first_segment + 0.13}] \
        [expr {$refn_y + 0.3}]
    rect m1 [expr {$last_segment - 0.13}] $refn_y [expr {$last_segment + 0.13}] $bottom_y
    via1 $last_segment $bottom_y

    # gate inverter, the pfet on the vdda spine and the nfet on the vssa spine
    set xi 2.5
    set supply_x [expr {$xi - 1.5}]
    set drain_x [expr {$xi + 1.2}]
    set pads {}
    foreach type {pfet_01v8 nfet_01v8} w [list $inverter_p_w $inverter_n_w] \
        rail [list vdda vssa_top] {
        set name [device $type $w $inverter_l 1 1 0]
        set gi $geometry($name)
        lassign $spines($rail) rail_low rail_high
        set middle [expr {($rail_low + $rail_high) / 2.0}]
        set iy [expr {$middle - ([dict get $gi low] + [dict get $gi high]) / 2.0}]
        place $name $xi $iy
        lassign [dict get $gi strips] source_x drain_strip
        set source_x [expr {$xi + $source_x}]
        set drain_strip [expr {$xi + $drain_strip}]
        rect m1 $supply_x [expr {$middle - 0.13}] $source_x [expr {$middle + 0.13}]
        rect m1 $drain_strip [expr {$middle - 0.13}] [expr {$drain_x + 0.13}] [expr {$middle + 0.13}]
        via1 $drain_x $middle
        set pad [expr {$iy + [dict get $gi gate_high]}]
        set pad_via [expr {$pad + 0.45}]
        rect m1 [expr {$xi - 0.13}] [expr {$pad - 0.1}] [expr {$xi + 0.13}] $pad_via
        via1 $xi $pad_via
        via2 $xi $pad_via
        lappend pads $pad_via
        set low_i [expr {$iy + [dict get $gi low]}]
        set high_i [expr {$iy + [dict get $gi high]}]
        set kind [expr {$type eq "pfet_01v8" ? "n" : "p"}]
        rect ${kind}sd [expr {$supply_x - 0.25}] $low_i [expr {$supply_x + 0.25}] $high_i
        rect ${kind}sc [expr {$supply_x - 0.085}] [expr {$low_i + 0.25}] [expr {$supply_x + 0.085}] [expr {$high_i - 0.25}]
        rect li [expr {$supply_x - 0.085}] [expr {$low_i + 0.17}] [expr {$supply_x + 0.085}] [expr {$high_i - 0.17}]
        rect viali [expr {$supply_x - 0.085}] [expr {$low_i + 0.25}] [expr {$supply_x + 0.085}] [expr {$high_i - 0.25}]
        rect m1 [expr {$supply_x - 0.145}] [expr {$low_i + 0.19}] [expr {$supply_x + 0.145}] [expr {$high_i - 0.19}]
        if {$type eq "pfet_01v8"} {
            rect nwell [expr {$supply_x - 0.8}] [expr {$low_i - 0.6}] [expr {$drain_strip + 0.8}] [expr {$pad + 0.6}]
            set pdb_low $middle
        }
        stack $supply_x $middle
    }
    rect m2 [expr {$drain_x - 0.13}] $pdb_low [expr {$drain_x + 0.13}] [expr {$pad_bottom + 0.13}]
    rect m2 [expr {$drain_x - 0.13}] [expr {$pad_bottom - 0.13}] [expr {$link + 0.13}] [expr {$pad_bottom + 0.13}]
    via1 $link $pad_bottom
    set pd_drop_x $xi
    rect m3 [expr {$xi - 0.15}] [lindex $pads 0] [expr {$xi + 0.15}] [lindex $pads 1]
    save ladder_start
    return [list $refn_y [expr {$sx + [lindex $strips 1]}] [lindex $pads 1]]
}
lassign [draw_end] end_refp_y end_pad end_pad_x end_refp_x
set start_width 0
set finger [device nfet_01v8_lvt [expr {double($switch_w) / $switch_nf}] $switch_l $switch_nf 1 0]
set start_strips [dict get $geometry($finger) strips]
set start_width [expr {7.0 + [lindex $start_strips end] - [lindex $start_strips 0] + 1.0 + 2.5 + 4.15 + 2.0}]
lassign [draw_start] start_refn_y start_refn_x start_pad

# top cell
edit_cell core
place unit_dummy 0 0
for {set k 1} {$k <= $units} {incr k} {
    place unit [expr {$k * $pitch}] 0
}
place unit_dummy [expr {($units + 1) * $pitch}] 0
set end_x [expr {($units + 2) * $pitch}]
place ladder_end $end_x 0
set row_end [expr {$end_x + $end_width}]
set row_start [expr {-$start_width}]
place ladder_start $row_start 0

# spines and rails along the row
# ck is on metal5 with no metal4 below, which keeps its wiring load low
foreach rail [array names spines] {
    lassign $spines($rail) low high
    if {$rail eq "ck"} {
        set middle_y [expr {($low + $high) / 2.0}]
        rect m5 $row_start [expr {$middle_y - $clock_width / 2.0}] $row_end [expr {$middle_y + $clock_width / 2.0}]
    } else {
        rect m4 $row_start $low $row_end $high
    }
}

# taps, from each ladder bar down to its slice
set tap_x [column_x tap]
for {set k 1} {$k <= $units} {incr k} {
    via1 [expr {$k * $pitch + $tap_x}] $tap_y
    via2 [expr {$k * $pitch + $tap_x}] $tap_y
}

# ladder ends
set jumper_y [expr {$ladder_y + 1.5}]
via1 [expr {$pitch + 0.6}] $jumper_y
rect m2 -0.1 [expr {$jumper_y - 0.3}] [expr {$pitch + 0.73}] [expr {$jumper_y + 0.3}]
via1 [expr {($units + 1) * $pitch - 0.6}] $jumper_y
via1 [expr {$end_x + 5.0 - $ladder_l / 2.0 - 1.2}] $jumper_y
rect m2 [expr {($units + 1) * $pitch - 0.73}] [expr {$jumper_y - 0.3}] \
    [expr {$end_x + 5.0 - $ladder_l / 2.0 - 1.07}] [expr {$jumper_y + 0.3}]

# pd along the top edge to the refn end
set top_wire_y [expr {$unit_tops(unit) + 0.6}]
set pd_right [expr {$end_x + $pd_riser_x}]
set pd_left [expr {$row_start + $pd_drop_x}]
rect m3 [expr {$pd_right - 0.15}] $end_pad [expr {$pd_right + 0.15}] $top_wire_y
rect m3 [expr {$pd_left - 0.15}] $start_pad [expr {$pd_left + 0.15}] $top_wire_y
via2 $pd_right $top_wire_y
via2 $pd_left $top_wire_y
rect m2 [expr {$pd_left - 0.2}] [expr {$top_wire_y - 0.2}] [expr {$pd_right + 0.2}] [expr {$top_wire_y + 0.2}]

# ports, in the order of circuits/core.sp
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
}
set middle [expr {($row_start + $row_end) / 2.0}]
proc spine_pin {name rail index} {
    global spines middle
    lassign $spines($rail) low high
    pin $name m4 [expr {$middle - 1.0}] $low [expr {$middle + 1.0}] $high $index
}
spine_pin vdda vdda 1
spine_pin vssa vssa_top 2
spine_pin vin vin 3
pin refp m2 [expr {$end_x + $end_refp_x - 1.0}] [expr {$end_refp_y - 0.3}] \
    [expr {$end_x + $end_refp_x}] [expr {$end_refp_y + 0.3}] 4
pin refn m2 [expr {$row_start + $start_refn_x - 0.13}] [expr {$start_refn_y - 0.3}] \
    [expr {$row_start + $start_refn_x + 0.87}] [expr {$start_refn_y + 0.3}] 5
pin pd m1 [expr {$end_x + $end_pad_x}] [expr {$end_pad - 0.115}] \
    [expr {$end_x + $end_pad_x + 1.0}] [expr {$end_pad + 0.115}] 6
spine_pin nbias nbias 7
set middle_y [expr {[tcl::mathop::+ {*}$spines(ck)] / 2.0}]
pin ck m5 [expr {$middle - 1.0}] [expr {$middle_y - $clock_width / 2.0}] \
    [expr {$middle + 1.0}] [expr {$middle_y + $clock_width / 2.0}] 8
set q_x [column_x q]
for {set k 1} {$k <= $units} {incr k} {
    set x [expr {$k * $pitch + $q_x}]
    pin t$k m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6 [expr {8 + $k}]
}

save core
gds write core.gds

# outline as magic has it after drawing
select top cell
lassign [box values] left bottom right top
puts "core: [format %.2f [magic::i2u [expr {$right - $left}]]] um x [format %.2f [magic::i2u [expr {$top - $bottom}]]] um"
quit -noprompt
