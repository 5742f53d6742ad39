# sizes
set unit_w 5.73
set unit_l 2.88
set switch_w 250
set switch_l 0.5
set switch_nf 10
set filter_r_w 0.35
set filter_r_l 125
set filter_c_w 27
set filter_c_l 27

# segments from bit 0: units, and p for parallel or s for series
set segments {{4 p} {2 p} {1 s} {2 s} {4 s} {8 s}}

# spacing
set unit_gap 1.3
set switch_gap 1.4
set cap_gap 1.6
set track 1.0
set wire 0.4
set strap 1.0
set filter_pitch 1.0
set filter_step 1.0
set rail 2.0

# width of a source or drain column in the kit's mos generator
set column 0.29

proc u {v} {return [expr {round($v * 200.0)}]}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc wire_v {layer x y0 y1} {
    global wire
    rect $layer [expr {$x - $wire / 2}] $y0 [expr {$x + $wire / 2}] $y1
}

proc wire_h {layer y x0 x1 {width 0}} {
    global wire
    if {$width == 0} {set width $wire}
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

# cuts wait for the end so that no wire is painted over them
set cuts {}
array set cut_type {0 mcon 1 via1 2 via2 3 via3}
array set cut_size {0 0.17 1 0.26 2 0.28 3 0.32}
array set metal {0 locali 1 metal1 2 metal2 3 metal3 4 metal4}

proc cut {level x y {height 0}} {
    global cuts cut_size
    set half [expr {$cut_size($level) / 2}]
    set tall [expr {max($half, $height / 2)}]
    lappend cuts [list $level [expr {$x - $half}] [expr {$y - $tall}] \
        [expr {$x + $half}] [expr {$y + $tall}]]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {cut $level $x $y}
}

proc gencell {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

proc bbox {cell {orient 0}} {
    set inst [getcell $cell $orient child 0 0 parent 0 0]
    set values [lmap v [box values] {expr {$v / 200.0}}]
    select cell $inst
    delete
    return $values
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

proc label_port {name layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make
}

# device cells
set unit_cell [gencell sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $unit_w]] \
    w $unit_w l $unit_l guard 0]
set finger_w [expr {double($switch_w) / $switch_nf}]
set switch_cell [gencell sky130_fd_pr__nfet_g5v0d10v5 w $finger_w l $switch_l nf $switch_nf guard 1]
set filter_r_cell [gencell sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $filter_r_w]] \
    w $filter_r_w l $filter_r_l guard 0]
set filter_c_cell [gencell sky130_fd_pr__cap_mim_m3_1 w $filter_c_w l $filter_c_l]

cellname create vref_trim
load vref_trim
units internal
snap internal

lassign [bbox $unit_cell] ux0 uy0 ux1 uy1
lassign [bbox $switch_cell] sx0 sy0 sx1 sy1
lassign [bbox $filter_r_cell 90] rx0 ry0 rx1 ry1
lassign [bbox $filter_c_cell] cx0 cy0 cx1 cy1
set unit_pitch [expr {$ux1 - $ux0 + $unit_gap}]
set switch_pitch [expr {$sx1 - $sx0 + $switch_gap}]
set cap_pitch [expr {$cx1 - $cx0 + $cap_gap}]
set filter_len [expr {$rx1 - $rx0}]
set sd_pitch [expr {$switch_l + $column}]

# unit order along the row, a dummy at each end
set units [list dummy]
set bit 0
foreach segment $segments {
    lassign $segment count join
    if {$join eq "s" && $count > 1 && $count % 2} {
        error "a series segment needs an even number of units to end on the switch side"
    }
    set first($bit) [llength $units]
    for {set k 0} {$k < $count} {incr k} {lappend units $bit}
    set last($bit) [expr {[llength $units] - 1}]
    set joined($bit) [expr {$count == 1 ? "p" : $join}]
    incr bit
}
set bits $bit
lappend units dummy

set nodes [list nb]
for {set i 1} {$i < $bits} {incr i} {lappend nodes x$i}
lappend nodes trh
set gate_nets {}
for {set i 0} {$i < $bits} {incr i} {lappend gate_nets s${i}f}
lappend gate_nets vonf
set gate_ports {}
for {set i 0} {$i < $bits} {incr i} {lappend gate_ports s$i}
lappend gate_ports von

# x positions
set left [expr {2 * $rail}]
set unit_x0 [expr {$left - $ux0}]
set row_mid [expr {$unit_x0 + ([llength $units] - 1) * $unit_pitch / 2.0}]
set switches [expr {2 * $bits}]
proc unit_x {j} {global unit_x0 unit_pitch; expr {$unit_x0 + $j * $unit_pitch}}
proc switch_x {k} {global switch_x0 switch_pitch; expr {$switch_x0 + $k * $switch_pitch}}

# the switch row moves off centre until no riser meets a return wire of the row
set returns {}
for {set i 0} {$i < $bits} {incr i} {
    if {$joined($i) eq "p"} {lappend returns [expr {[unit_x $last($i)] + $unit_pitch / 2}]}
}
foreach shift {0 0.5 -0.5 1.0 -1.0 1.5 -1.5 2.0 -2.0 2.5 -2.5} {
    set switch_x0 [expr {$row_mid - ($switches - 1) * $switch_pitch / 2.0 + $shift}]
    set clear 1
    for {set k 0} {$k < $switches} {incr k} {
        foreach r $returns {
            if {abs([switch_x $k] + $switch_pitch / 2 - $r) < 1.0} {set clear 0}
        }
    }
    if {$clear} break
}
if {!$clear} {error "every switch row position puts a riser on a return wire"}
set filter_right [expr {[switch_x [expr {$switches - 1}]] + $sx1 + 2.5 + \
    ([llength $gate_nets] - 1) * $filter_step}]
# the capacitor layer keeps 1.34 um from the vssa rail (capm.11)
set cap_x0 [expr {$left + 0.6 - $cx0}]

# y positions, bottom up
set cap_y [expr {1.0 - $cy0}]
set island_y [expr {$cap_y + $cy1 + 1.45}]
set filter_y0 [expr {$island_y + 1.25}]
set filters [llength $gate_nets]
set gate_y0 [expr {$filter_y0 + ($filters - 1) * $filter_pitch + 1.2}]
set switch_y [expr {$gate_y0 + ($filters - 1) * $track + 1.0 - $sy0}]
set ladder_y0 [expr {$switch_y + $sy1 + 1.0}]

# ladder nets: a riser between switches and a drop from the row
set risers {}
for {set i 0} {$i < $bits} {incr i} {
    set riser(m$i) [expr {[switch_x [expr {2 * $i}]] + $switch_pitch / 2}]
    set riser([lindex $nodes [expr {$i + 1}]]) [expr {[switch_x [expr {2 * $i + 1}]] + $switch_pitch / 2}]
    lappend risers $riser(m$i) $riser([lindex $nodes [expr {$i + 1}]])
}
set taken $risers
proc free_x {centre} {
    global taken
    foreach offset {0 -1.2 1.2 -2.4 2.4} {
        set x [expr {$centre + $offset}]
        set clear 1
        foreach t $taken {if {abs($t - $x) < 1.0} {set clear 0}}
        if {$clear} {lappend taken $x; return $x}
    }
    error "no free drop near x = $centre"
}
for {set i 0} {$i < $bits} {incr i} {
    set upper [lindex $nodes [expr {$i + 1}]]
    set drop(m$i) [free_x [unit_x $first($i)]]
    if {$joined($i) eq "p"} {
        set drop($upper) [expr {[unit_x $last($i)] + $unit_pitch / 2}]
        foreach t $taken {
            if {abs($t - $drop($upper)) < 1.0} {error "return wire of bit $i meets a riser"}
        }
        lappend taken $drop($upper)
    } else {
        set drop($upper) [free_x [unit_x $last($i)]]
    }
}

# ladder tracks, packed left to right
set ladder_nets {}
for {set i 0} {$i < $bits} {incr i} {lappend ladder_nets m$i [lindex $nodes [expr {$i + 1}]]}
set spans {}
foreach net $ladder_nets {
    lappend spans [list $net [expr {min($riser($net), $drop($net))}] [expr {max($riser($net), $drop($net))}]]
}
set ends {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net a b
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] + $track > $a} {incr t}
    if {$t == [llength $ends]} {lappend ends $b} else {lset ends $t $b}
    set lane($net) $t
}
set lanes [llength $ends]
set row_y [expr {$ladder_y0 + ($lanes - 1) * $track + 1.5 - $uy0}]
set top_y [expr {$row_y + $uy1 + 1.0 + $rail / 2}]
proc lane_y {net} {global ladder_y0 lane track; expr {$ladder_y0 + $lane($net) * $track}}

# trim units
set pad_top0 [expr {$row_y + $uy1 - 2.0}]
set pad_top1 [expr {$row_y + $uy1 - 0.1}]
set pad_bot0 [expr {$row_y + $uy0 + 0.1}]
set pad_bot1 [expr {$row_y + $uy0 + 2.0}]
for {set j 0} {$j < [llength $units]} {incr j} {place $unit_cell [unit_x $j] $row_y}
proc pad_span {j0 j1 y0 y1} {
    global ux0 ux1
    rect metal1 [expr {[unit_x $j0] + $ux0 + 0.1}] $y0 [expr {[unit_x $j1] + $ux1 - 0.1}] $y1
}
for {set i 0} {$i < $bits} {incr i} {
    set upper [lindex $nodes [expr {$i + 1}]]
    if {$joined($i) eq "p"} {
        pad_span $first($i) $last($i) $pad_bot0 $pad_bot1
        pad_span $first($i) $last($i) $pad_top0 $pad_top1
        rect metal1 [unit_x $last($i)] $pad_top0 [expr {$drop($upper) + $wire / 2}] $pad_top1
        wire_v metal1 $drop($upper) [lane_y $upper] $pad_top1
    } else {
        for {set j $first($i)} {$j < $last($i)} {incr j} {
            if {($j - $first($i)) % 2} {
                pad_span $j [expr {$j + 1}] $pad_bot0 $pad_bot1
            } else {
                pad_span $j [expr {$j + 1}] $pad_top0 $pad_top1
            }
        }
        wire_v metal1 $drop($upper) [lane_y $upper] $pad_bot1
    }
    wire_v metal1 $drop(m$i) [lane_y m$i] $pad_bot1
}

# dummies, both ends on vssa
wire_h metal3 $top_y [expr {$rail / 2}] [expr {[unit_x [expr {[llength $units] - 1}]] + $ux1}] $rail
foreach j [list 0 [expr {[llength $units] - 1}]] {
    set x [expr {[unit_x $j] + $ux0 + 0.6}]
    rect metal1 [expr {$x - 0.5}] $pad_bot0 [expr {$x + 0.5}] $top_y
    stack 1 3 $x $top_y
}

# switches: series switch then bypass switch for every bit
set d_straps [list [expr {-0.3 * $finger_w}] [expr {0.1 * $finger_w}]]
set l_straps [list [expr {-0.1 * $finger_w}] [expr {0.3 * $finger_w}]]
proc stripe_x {k} {global switch_nf sd_pitch; expr {($k - $switch_nf / 2.0) * $sd_pitch}}
set gate_bar_y0 [expr {$switch_y - $finger_w / 2 - 0.39}]
set gate_bar_y1 [expr {$switch_y - $finger_w / 2 - 0.16}]
set nb_x [expr {[switch_x 0] - $switch_pitch / 2}]
for {set k 0} {$k < $switches} {incr k} {
    set x [switch_x $k]
    set i [expr {$k / 2}]
    place $switch_cell $x $switch_y
    set right [expr {$x + $switch_pitch / 2}]

    # straps across the source and drain columns
    foreach y $d_straps {
        set ys [expr {$switch_y + $y}]
        wire_h metal2 $ys [expr {$x + [stripe_x 1] - 0.2}] [expr {$right + 0.2}] $strap
        for {set c 1} {$c < $switch_nf} {incr c 2} {
            set xs [expr {$x + [stripe_x $c]}]
            rect metal1 [expr {$xs - 0.19}] [expr {$ys - 0.46}] [expr {$xs + 0.19}] [expr {$ys + 0.46}]
            cut 1 $xs $ys [expr {$strap - 0.2}]
        }
        cut 1 $right $ys [expr {$strap - 0.2}]
    }
    foreach y $l_straps {
        set ys [expr {$switch_y + $y}]
        if {$k % 2 == 0} {
            set from [expr {$i == 0 ? $nb_x - 0.25 : $x - $switch_pitch / 2 - 0.2}]
            wire_h metal2 $ys $from [expr {$x + [stripe_x $switch_nf] + 0.2}] $strap
            if {$i > 0} {cut 1 [expr {$x - $switch_pitch / 2}] $ys [expr {$strap - 0.2}]}
        } else {
            wire_h metal2 $ys [expr {$x - $switch_pitch + [stripe_x $switch_nf]}] [expr {$x + [stripe_x $switch_nf] + 0.2}] $strap
        }
        for {set c 0} {$c <= $switch_nf} {incr c 2} {
            set xs [expr {$x + [stripe_x $c]}]
            rect metal1 [expr {$xs - 0.19}] [expr {$ys - 0.46}] [expr {$xs + 0.19}] [expr {$ys + 0.46}]
            cut 1 $xs $ys [expr {$strap - 0.2}]
        }
    }

    # riser to the ladder lane, on the drain side
    set net [expr {$k % 2 ? [lindex $nodes [expr {$i + 1}]] : "m$i"}]
    set low [expr {$switch_y + min([lindex $d_straps 0], [lindex $l_straps 0]) - $strap / 2}]
    wire_v metal1 $right $low [expr {[lane_y $net] + 0.25}]
    cut 1 $right [lane_y $net]
    wire_h metal2 [lane_y $net] [expr {min($riser($net), $drop($net)) - 0.25}] \
        [expr {max($riser($net), $drop($net)) + 0.25}] 0.5
    cut 1 $drop($net) [lane_y $net]

    # gate bar and drop to the gate lane
    rect metal1 [expr {$x + [stripe_x 0] + 0.16}] $gate_bar_y0 [expr {$x + [stripe_x $switch_nf] - 0.16}] $gate_bar_y1
    set g [expr {$k % 2 ? $i : $bits}]
    set gy [expr {$gate_y0 + $g * $track}]
    wire_v metal1 $x [expr {$gy - 0.25}] $gate_bar_y1
    cut 1 $x $gy
    lappend gate_points($g) $x
}
set nb_y0 [expr {$switch_y + [lindex $l_straps 0] - $strap / 2}]
set nb_y1 [expr {$switch_y + [lindex $l_straps 1] + $strap / 2}]
rect metal2 [expr {$nb_x - 0.25}] $nb_y0 [expr {$nb_x + 0.25}] $nb_y1

# substrate tie from the first guard ring to vssa
set ring_x [expr {[switch_x 0] + $sx0 + 0.325}]
rect metal1 [expr {$rail / 2}] [expr {$switch_y - 1.1}] [expr {$ring_x + 0.15}] [expr {$switch_y + 1.1}]
cut 0 $ring_x $switch_y 2.0
stack 1 3 $rail $switch_y

# gate filters: resistors stepped left row by row, capacitors below
for {set g 0} {$g < $filters} {incr g} {
    set y [expr {$filter_y0 + $g * $filter_pitch}]
    set xr [expr {$filter_right - $g * $filter_step}]
    place $filter_r_cell [expr {$xr - $filter_len / 2}] $y 90
    set xf [expr {$xr - 0.3}]
    set gy [expr {$gate_y0 + $g * $track}]
    wire_v metal1 $xf [expr {$y - 0.15}] [expr {$gy + 0.25}]
    cut 1 $xf $gy
    lappend gate_points($g) $xf
    wire_h metal1 $y [expr {$left - 1.0}] [expr {$xr - $filter_len + 1.5}] 0.3
    label_port [lindex $gate_ports $g] metal1 [expr {$left - 1.0}] [expr {$y - 0.15}] $left [expr {$y + 0.15}]

    set xc [expr {$cap_x0 + $g * $cap_pitch}]
    place $filter_c_cell $xc $cap_y
    set xs [expr {$xc - 1.0}]
    rect metal4 [expr {$xs - 0.3}] [expr {$cap_y + $cy1 - 1.0}] [expr {$xs + 0.3}] [expr {$island_y + 0.3}]
    rect metal3 [expr {$xs - 0.25}] [expr {$island_y - 0.25}] [expr {$xs + 0.25}] [expr {$gy + 0.25}]
    cut 3 $xs $island_y
    cut 2 $xs $gy
    lappend gate_points($g) $xs
}
for {set g 0} {$g < $filters} {incr g} {
    set gy [expr {$gate_y0 + $g * $track}]
    set xs [lsort -real $gate_points($g)]
    wire_h metal2 $gy [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
}

# vssa: capacitor bottom plates, left rail, top rail
set cap_right [expr {$cap_x0 + ($filters - 1) * $cap_pitch + $cx1}]
rect metal3 [expr {$rail / 2}] 0.4 $cap_right 1.6
rect metal3 [expr {$rail / 2}] 0.4 [expr {$rail * 1.5}] [expr {$top_y + $rail / 2}]

# ports
label_port vssa metal3 [expr {$rail / 2}] 0.4 [expr {$rail * 1.5}] 1.6
label_port nb metal2 [expr {$nb_x - 0.25}] $nb_y0 [expr {$nb_x + 0.25}] $nb_y1
set trh_y [lane_y trh]
label_port trh metal2 [expr {$drop(trh) - 0.25}] [expr {$trh_y - 0.25}] [expr {$drop(trh) + 0.25}] [expr {$trh_y + 0.25}]

# metal around every cut, then the cuts
foreach c $cuts {
    lassign $c level x0 y0 x1 y1
    foreach m [list $level [expr {$level + 1}]] {
        if {$m == 0} continue
        rect $metal($m) [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
}
foreach c $cuts {
    lassign $c level x0 y0 x1 y1
    rect $cut_type($level) $x0 $y0 $x1 $y1
}

select top cell
puts "vref_trim: [lmap v [box values] {format %.2f [expr {$v / 200.0}]}] um"
gds write vref_trim.gds
quit -noprompt
