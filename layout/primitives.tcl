proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via4 {x y} {
    box [um [expr {$x - 0.6}]] [um [expr {$y - 0.6}]] [um [expr {$x + 0.6}]] [um [expr {$y + 0.6}]]
    sky130::via4_draw
    rect m5 [expr {$x - 1.05}] [expr {$y - 1.05}] [expr {$x + 1.05}] [expr {$y + 1.05}]
}

# first metal up to the fourth at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.45}]
    via3 $x $y
}

proc edit_cell {name} {
    global current
    set current $name
    load $name -silent
    select top cell
    edit
}

proc place {cell x y {orient ""}} {
    box position [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc measure {layer} {
    box values -2000000 -2000000 2000000 2000000
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    set result {}
    foreach value $bounds {
        lappend result [magic::i2u $value]
    }
    return $result
}

# device cells from the kit generators, measured once
proc device {type w l nf topc botc} {
    global geometry
    set name [string map {. p} "${type}_w${w}_l${l}_n${nf}_t${topc}${botc}"]
    if {[info exists geometry($name)]} {
        return $name
    }
    global current
    set previous $current
    edit_cell $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    set contact [expr {[string match p* $type] ? "pdiffc" : "ndiffc"}]
    set diffusion [measure $contact]
    set gate [measure polycont]
    save $name
    edit_cell $previous
    set first [expr {[lindex $diffusion 0] + 0.085}]
    set pitch [expr {([lindex $diffusion 2] - 0.085 - $first) / $nf}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$first + $j * $pitch}]
    }
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend fingers [expr {$first + ($j + 0.5) * $pitch}]
    }
    set geometry($name) [dict create strips $strips fingers $fingers \
        low [lindex $diffusion 1] high [lindex $diffusion 3] \
        gate_low [expr {[lindex $gate 1] + 0.085}] gate_high [expr {[lindex $gate 3] - 0.085}] \
        gate_width [expr {max($l, 0.33) - 0.04}]]
    return $name
}

proc resistor {type w l nx} {
    global geometry
    set name [string map {. p} "${type}_w${w}_l${l}_x${nx}"]
    if {[info exists geometry($name)]} {
        return $name
    }
    global current
    set previous $current
    edit_cell $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nx $nx m 1 guard 0]]
    sky130::sky130_fd_pr__${type}_draw $parameters
    set heads [measure metal1]
    save $name
    edit_cell $previous
    set span [expr {[lindex $heads 2] - [lindex $heads 0]}]
    set head_width [expr {$nx > 1 ? $w - 0.1 : $span}]
    set segments {}
    set step [expr {$nx > 1 ? ($span - $head_width) / ($nx - 1) : 0}]
    for {set j 0} {$j < $nx} {incr j} {
        lappend segments [expr {[lindex $heads 0] + $head_width / 2.0 + $j * $step}]
    }
    set geometry($name) [dict create segments $segments top [lindex $heads 3] \
        bottom [lindex $heads 1] head [expr {$l / 2.0 + 0.1}]]
    return $name
}

proc capacitor {w l {kind 1}} {
    global geometry current
    set name [string map {. p} "cap_mim_m3_${kind}_w${w}_l${l}"]
    if {[info exists geometry($name)]} {
        return $name
    }
    set previous $current
    edit_cell $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_${kind}_defaults] \
        [list w $w l $l bconnect 0 tconnect 1 ccov [expr {$kind == 1 ? "+20" : "+40"}]]]
    sky130::sky130_fd_pr__cap_mim_m3_${kind}_draw $parameters
    set plate [measure [expr {$kind == 1 ? "metal3" : "metal4"}]]
    set top [measure [expr {$kind == 1 ? "mimcap" : "mimcap2"}]]
    set contacts [measure [expr {$kind == 1 ? "mimcc" : "mim2cc"}]]
    save $name
    edit_cell $previous
    set geometry($name) [dict create low [lindex $plate 1] high [lindex $plate 3] \
        middle [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}] \
        centre_y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}] top_high [lindex $top 3] \
        contacts [expr {([lindex $contacts 0] + [lindex $contacts 2]) / 2.0}]]
    return $name
}
