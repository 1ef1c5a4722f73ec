# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc clkdrv.tcl
# run from build/layout, writes clkdrv.gds and the .mag views there

source ../../layout/primitives.tcl

# finger widths, whose totals are those of circuits/clkdrv.sp
# the taper's nfets are cut into 1.5 um fingers, so that they run under their pfets along the whole
# output
set length 0.15
set stages {
    pd_inverter {pfet_01v8 1 1 nfet_01v8 0.5 1}
    nand {pfet_01v8 2 1 nfet_01v8 2 1}
    first {pfet_01v8 3 2 nfet_01v8 1.5 2}
    second {pfet_01v8 4.8 10 nfet_01v8 1.5 10}
    last {pfet_01v8_hvt 5 54 nfet_01v8 1.5 50}
}

# nfet contacts start at n_row and pfet contacts end at p_row
set n_row 1.9
set p_row 10.0
set height 11.9
set input_y 5.0
set clk_y 6.2

# rails and the ck plate on metal3 and metal4
# ck is kept 0.5 um from the rails, because plates wider than 3 um need more than the minimum spacing
set vssa_top [expr {$n_row + 0.4}]
set vdda_bottom [expr {$p_row - 2.15}]
set ck_bottom [expr {$n_row + 0.95}]
set ck_top [expr {$p_row - 2.65}]

# a kit via over any box of at least its minimum size
proc via_area {kind x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::${kind}_draw
}

# first metal strip up to a second metal pad, and on to third metal if stacked
proc strip_via {x y1 y2 {stacked 0}} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    if {$stacked} {
        via_area via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    }
}

# one device with its contacts on its row and its gate contacts toward the middle, or at both ends
# where the kit alternates them
proc fet {type w nf x} {
    global geometry length n_row p_row
    set side [string index $type 0]
    set top [expr {$side eq "n" || $nf > 1}]
    set bottom [expr {$side eq "p" || $nf > 1}]
    set name [device $type $w $length $nf $top $bottom]
    set g $geometry($name)
    set y [expr {$side eq "n" ? $n_row - [dict get $g low] : $p_row - [dict get $g high]}]
    place $name $x $y
    set part [dict create side $side nf $nf]
    foreach key {strips fingers} {
        set values {}
        foreach value [dict get $g $key] {
            lappend values [expr {$x + $value}]
        }
        dict set part $key $values
    }
    foreach key {low high gate_low gate_high} {
        dict set part $key [expr {$y + [dict get $g $key]}]
    }
    return $part
}

# via boxes of the source strips, toward the rail, and of the drain strips, toward the middle
proc zone {part role} {
    set low [dict get $part low]
    set high [dict get $part high]
    set middle [expr {($low + $high) / 2.0}]
    if {$high - $low < 1.2} {
        return [list [expr {$middle - 0.15}] [expr {$middle + 0.15}]]
    }
    if {[dict get $part side] eq "n"} {
        set zones [list [expr {$low + 0.05}] [expr {$low + 0.35}] [expr {$high - 0.4}] [expr {$high - 0.1}]]
    } elseif {$high - $low >= 4.0} {
        set zones [list [expr {$high - 2.1}] [expr {$high - 0.1}] [expr {$low + 0.1}] [expr {$high - 2.7}]]
    } else {
        set zones [list [expr {$middle + 0.2}] [expr {$high - 0.1}] [expr {$low + 0.1}] [expr {$middle - 0.2}]]
    }
    return [expr {$role eq "source" ? [lrange $zones 0 1] : [lrange $zones 2 3]}]
}

# sources on the even strips and drains on the odd ones, joined by a second metal bar that ends at join
proc source_drain {part join {stacked_drains 0}} {
    lassign [zone $part source] source_low source_high
    lassign [zone $part drain] drain_low drain_high
    set index 0
    set drains {}
    foreach x [dict get $part strips] {
        if {$index % 2 == 0} {
            strip_via $x $source_low $source_high 1
        } else {
            strip_via $x $drain_low $drain_high $stacked_drains
            lappend drains $x
        }
        incr index
    }
    set right [expr {$join eq "" ? [lindex $drains end] : $join}]
    rect m2 [expr {[lindex $drains 0] - 0.13}] [expr {$drain_low - 0.05}] [expr {$right + 0.15}] \
        [expr {$drain_high + 0.05}]
    return [list $drain_low $drain_high]
}

# gate rails along the fingers' contacts, from link, where they meet a first metal column
proc rails {part link} {
    set right [expr {[lindex [dict get $part fingers] end] + 0.145}]
    set pads [lsort -unique -real [list [dict get $part gate_low] [dict get $part gate_high]]]
    foreach pad $pads {
        rect m1 [expr {$link - 0.15}] [expr {$pad - 0.115}] $right [expr {$pad + 0.115}]
    }
    return $pads
}

# inverter stage between link, where its input arrives, and join, where its output leaves
proc inverter {stage x link join {stacked_drains 0}} {
    global stages
    lassign [dict get $stages $stage] p_type p_w p_nf n_type n_w n_nf
    set p [fet $p_type $p_w $p_nf $x]
    set n [fet $n_type $n_w $n_nf $x]
    set pads [lsort -real [concat [rails $p $link] [rails $n $link]]]
    rect m1 [expr {$link - 0.15}] [expr {[lindex $pads 0] - 0.115}] [expr {$link + 0.15}] \
        [expr {[lindex $pads end] + 0.115}]
    lassign [source_drain $n $join $stacked_drains] n_low
    lassign [source_drain $p $join $stacked_drains] p_low p_high
    if {$join ne ""} {
        rect m2 [expr {$join - 0.15}] [expr {$n_low - 0.05}] [expr {$join + 0.15}] [expr {$p_high + 0.05}]
    }
}

# floorplan, left to right: pd inverter, nand, then the three stages of the taper
# an old view is removed first, because magic would load it and draw over it
file delete clkdrv.mag
edit_cell clkdrv
set pd_link 1.3
set pd_x [expr {$pd_link + 0.77}]
set pdb_join [expr {$pd_x + 0.82}]
set nand_b [expr {$pdb_join + 0.77}]
set nand_a [expr {$nand_b + 1.1}]
set nand_join [expr {$nand_a + 0.82}]
set first_x [expr {$nand_join + 1.03}]
set first_join [expr {$first_x + 1.08}]
set second_x [expr {$first_join + 2.95}]
set second_join [expr {$second_x + 3.2}]
set last_x [expr {$second_join + 13.76}]
set width [expr {$last_x + 14.2}]

# pd inverter
inverter pd_inverter $pd_x $pd_link $pdb_join
via1 $pd_link $input_y
rect m2 0 [expr {$input_y - 0.2}] [expr {$pd_link + 0.13}] [expr {$input_y + 0.2}]

# nand with the clk nfet at the output, in series with the pdb nfet, and two pfets in parallel
lassign [dict get $stages nand] p_type p_w p_nf n_type n_w n_nf
set pb [fet $p_type $p_w 1 $nand_b]
set pa [fet $p_type $p_w 1 $nand_a]
set nb [fet $n_type $n_w 1 $nand_b]
set na [fet $n_type $n_w 1 $nand_a]
lassign [zone $nb source] low high
strip_via [lindex [dict get $nb strips] 0] $low $high 1
lassign [zone $na drain] low high
strip_via [lindex [dict get $na strips] 1] $low $high
rect m2 [expr {[lindex [dict get $na strips] 1] - 0.13}] [expr {$low - 0.05}] [expr {$nand_join + 0.15}] \
    [expr {$high + 0.05}]
set n_low $low
rect m1 [lindex [dict get $nb strips] 1] [expr {$n_row + 0.5}] [lindex [dict get $na strips] 0] \
    [expr {[dict get $na high] - 0.5}]
lassign [zone $pb source] low high
strip_via [lindex [dict get $pb strips] 0] $low $high 1
strip_via [lindex [dict get $pa strips] 0] $low $high 1
lassign [zone $pb drain] low high
strip_via [lindex [dict get $pb strips] 1] $low $high
strip_via [lindex [dict get $pa strips] 1] $low $high
rect m2 [expr {[lindex [dict get $pb strips] 1] - 0.13}] [expr {$low - 0.05}] [expr {$nand_join + 0.15}] \
    [expr {$high + 0.05}]
rect m2 [expr {$nand_join - 0.15}] [expr {$n_low - 0.05}] [expr {$nand_join + 0.15}] [expr {$high + 0.05}]
foreach x [list $nand_b $nand_a] n [list $nb $na] p [list $pb $pa] {
    rect m1 [expr {$x - 0.145}] [expr {[dict get $n gate_high] - 0.115}] [expr {$x + 0.145}] \
        [expr {[dict get $p gate_low] + 0.115}]
}
rect m1 [expr {$pdb_join - 0.15}] [expr {$input_y - 0.15}] $nand_b [expr {$input_y + 0.15}]
via1 $pdb_join $input_y
via1 $nand_a $clk_y
via2 $nand_a $clk_y
rect m3 0 [expr {$clk_y - 0.2}] [expr {$nand_a + 0.15}] [expr {$clk_y + 0.2}]

# taper
inverter first $first_x $nand_join $first_join
via1 $nand_join $input_y
inverter second $second_x $first_join $second_join
via1 $first_join $input_y
inverter last $last_x $second_join "" 1
via1 $second_join $input_y

# substrate taps along the bottom and n-well taps along the top, each strapped up to its rail
proc tap_row {kind y1 y2} {
    global width
    set middle [expr {($y1 + $y2) / 2.0}]
    rect ${kind}sd 0.3 [expr {$middle - 0.3}] [expr {$width - 0.3}] [expr {$middle + 0.3}]
    rect ${kind}sc 0.55 [expr {$middle - 0.085}] [expr {$width - 0.55}] [expr {$middle + 0.085}]
    rect li 0.47 [expr {$middle - 0.15}] [expr {$width - 0.47}] [expr {$middle + 0.15}]
    rect viali 0.55 [expr {$middle - 0.085}] [expr {$width - 0.55}] [expr {$middle + 0.085}]
    rect m1 0.3 $y1 [expr {$width - 0.3}] $y2
    via_area via1 0.6 [expr {$middle - 0.2}] [expr {$width - 0.6}] [expr {$middle + 0.2}]
    via_area via2 0.6 [expr {$middle - 0.2}] [expr {$width - 0.6}] [expr {$middle + 0.2}]
}
tap_row p 0.3 1.1
tap_row n [expr {$p_row + 0.8}] [expr {$p_row + 1.6}]

# one n-well over every pfet, down to the edge of the last stage's own
rect nwell 0 [expr {$p_row - 5.44}] $width $height

# rails and the ck plate
# the rails run the cell's whole width, so that either end can be fed
set ck_left [expr {$second_join + 0.6}]
foreach layer {m3 m4} {
    rect $layer 0 0 $width $vssa_top
    rect $layer 0 $vdda_bottom $width $height
    rect $layer $ck_left $ck_bottom $width $ck_top
}
via_area via3 0.2 0.2 [expr {$width - 0.2}] [expr {$vssa_top - 0.2}]
via_area via3 0.2 [expr {$vdda_bottom + 0.2}] [expr {$width - 0.2}] [expr {$height - 0.2}]
via_area via3 [expr {$ck_left + 0.2}] [expr {$ck_bottom + 0.2}] [expr {$width - 0.2}] [expr {$ck_top - 0.2}]

# ck leaves at the right end on metal5
via_area via4 [expr {$width - 1.9}] [expr {$ck_bottom + 0.25}] [expr {$width - 0.32}] [expr {$ck_top - 0.25}]

# ports, in the order of circuits/clkdrv.sp
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
}
pin vdda m4 0 $vdda_bottom $width $height 1
pin vssa m4 0 0 $width $vssa_top 2
pin clk m3 0 [expr {$clk_y - 0.2}] 1.0 [expr {$clk_y + 0.2}] 3
pin pd m2 0 [expr {$input_y - 0.2}] 1.0 [expr {$input_y + 0.2}] 4
pin ck m5 [expr {$width - 2.02}] [expr {$ck_bottom + 0.13}] $width [expr {$ck_top - 0.13}] 5

save clkdrv
gds write clkdrv.gds

select top cell
lassign [box values] left bottom right top
puts "clkdrv: [format %.2f [magic::i2u [expr {$right - $left}]]] um x [format %.2f [magic::i2u [expr {$top - $bottom}]]] um"
quit -noprompt
