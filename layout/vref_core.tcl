# sizes
set res_w 1.41
set res_l 18.5
set div_l 183
set cap_w 22
set cap_l 22
set res_dummies 1

# R1 (C), R2A (A) and R2B (B) units left to right; the centroids lie within a sixth of a pitch
set order "ABABABABABABABABABABABABACACCABABABABABABABABABABABABA"

# xhigh_po geometry of the kit generator, from the edge of its guard ring
set res_pitch [expr {$res_w + 0.48}]
set res_edge [expr {0.83 + $res_w / 2}]
set pad_half [expr {$res_w / 2 - 0.05}]
set pad_far 0.86
set pad_near 2.965

# pnp unit pitch and emitter pad centre, from the corner of the kit cell
set pnp_pitch 6.44
set emitter_centre 3.35

# routing
set track_w 0.6
set track_pitch 0.9
set bank_offset 1.1
set via_size 0.4
set gap 1.0

proc g {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# contact of via_size with 0.1 um of metal on every side
proc via {type x y} {
    global via_size
    set half [expr {$via_size / 2}]
    set pad [expr {$half + 0.1}]
    set layers [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x0 x1 y} {
    global track_w
    rect $layer [expr {min($x0, $x1) - $track_w / 2}] [expr {$y - $track_w / 2}] \
        [expr {max($x0, $x1) + $track_w / 2}] [expr {$y + $track_w / 2}]
}

proc vwire {layer x y0 y1} {
    global track_w
    rect $layer [expr {$x - $track_w / 2}] [expr {min($y0, $y1) - $track_w / 2}] \
        [expr {$x + $track_w / 2}] [expr {max($y0, $y1) + $track_w / 2}]
}

proc place {name x y} {
    select cell $name
    move to [g $x]um [g $y]um
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc port_label {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

proc node {prefix k last_name last} {
    if {$k == 0} {return vtop}
    if {$k == $last} {return $last_name}
    return ${prefix}_$k
}

cellname rename (UNNAMED) vref_core

# devices
set units [concat [lrepeat $res_dummies D] [split $order ""] [lrepeat $res_dummies D]]
set count [llength $units]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 r12 w $res_w l $res_l nx $count
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 r5 w $res_w l $res_l nx 2
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 r6 w $res_w l $div_l nx 16
select cell r6
rotate 90
upsidedown
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cvh w $cap_w l $cap_l wmax $cap_w lmax $cap_l
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q nx 5 ny 5

# unit nets of the matched array: (top, bottom); series groups alternate ends
set tops {}
set bottoms {}
set a 0
set b 0
foreach kind $units {
    switch $kind {
        D {set pair {vssa vssa}}
        C {set pair {nb ne2}}
        A {
            set group [expr {$a / 3 + 1}]
            incr a
            set pair [list [node r2a [expr {$group - 1}] na 9] [node r2a $group na 9]]
        }
        B {
            set group [expr {$b / 3 + 1}]
            incr b
            set pair [list [node r2b [expr {$group - 1}] trh 8] [node r2b $group trh 8]]
        }
    }
    if {$kind in {A B} && $group % 2 == 0} {
        set pair [lreverse $pair]
    }
    lappend tops [lindex $pair 0]
    lappend bottoms [lindex $pair 1]
}

# floorplan: R6 along the bottom; Cvh, R5, the matched array and the pnp array above it
lassign [place r6 0 0] r6_x0 r6_y0 r6_x1 r6_y1
lassign [place cvh 0 [expr {$r6_y1 + 3.5}]] cap_x0 cap_y0 cap_x1 cap_y1
set r5_x0 [expr {$cap_x1 + 2.0}]
set r12_x0 [expr {$r5_x0 + 2 * $res_edge + $res_pitch + 1.0}]
set x_na [expr {$r12_x0 + 2 * $res_edge + ($count - 1) * $res_pitch + 1.5}]
set x_ne2 [expr {$x_na + 1.5}]
set q_x0 [expr {$x_ne2 + 1.5}]

proc unit_x {x0 i} {
    global res_edge res_pitch
    return [expr {$x0 + $res_edge + $i * $res_pitch}]
}

# track spans: net -> {xmin xmax}, with the stubs, R5 and the pnp channel
proc add_span {spans_name net x} {
    upvar $spans_name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set top_spans {}
set bottom_spans {}
for {set i 0} {$i < $count} {incr i} {
    set x [unit_x $r12_x0 $i]
    if {[lindex $tops $i] ne "vssa"} {add_span top_spans [lindex $tops $i] $x}
    if {[lindex $bottoms $i] ne "vssa"} {add_span bottom_spans [lindex $bottoms $i] $x}
}
add_span top_spans vtop [unit_x $r5_x0 1]
add_span bottom_spans na $x_na
add_span bottom_spans ne2 $x_ne2

# first-fit rows for each bank
proc pack {spans} {
    global gap
    set ends {}
    set rows {}
    foreach item [lsort -real -index 0 [lmap {net span} $spans {list [lindex $span 0] $net}]] {
        lassign $item low name
        set high [lindex [dict get $spans $name] 1]
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + $gap > $low} {incr row}
        if {$row == [llength $ends]} {lappend ends $high} else {lset ends $row $high}
        dict set rows $name $row
    }
    return [list $rows [llength $ends]]
}
lassign [pack $top_spans] top_rows top_count
lassign [pack $bottom_spans] bottom_rows bottom_count

set bank_h [expr {$bank_offset + ($bottom_count - 1) * $track_pitch + $track_w / 2}]
set r12_y0 [expr {$r6_y1 + 1.0 + $bank_h}]
lassign [place r12 $r12_x0 $r12_y0] r12_x0 r12_y0 r12_x1 r12_y1
lassign [place r5 $r5_x0 $r12_y0] r5_x0 r5_y0 r5_x1 r5_y1
lassign [place q $q_x0 $r12_y0] q_x0 q_y0 q_x1 q_y1

proc track_y {bank row} {
    global r12_y0 r12_y1 bank_offset track_pitch
    if {$bank eq "top"} {
        return [expr {$r12_y1 + $bank_offset + $row * $track_pitch}]
    }
    return [expr {$r12_y0 - $bank_offset - $row * $track_pitch}]
}

# matched array: stubs from the end pads to the bank tracks
set top_pad [expr {$r12_y1 - ($pad_far + $pad_near) / 2}]
set bottom_pad [expr {$r12_y0 + ($pad_far + $pad_near) / 2}]
for {set i 0} {$i < $count} {incr i} {
    set x [unit_x $r12_x0 $i]
    foreach bank {top bottom} net [list [lindex $tops $i] [lindex $bottoms $i]] pad [list $top_pad $bottom_pad] {
        if {$net eq "vssa"} continue
        set y [track_y $bank [dict get [set ${bank}_rows] $net]]
        vwire m1 $x $pad $y
        via via1 $x $y
    }
}
foreach bank {top bottom} {
    dict for {net span} [set ${bank}_spans] {
        hwire m2 {*}$span [track_y $bank [dict get [set ${bank}_rows] $net]]
    }
}

# dummies: both ends to the guard ring in li
foreach i [list 0 [expr {$count - 1}]] side {-1 1} {
    set x [unit_x $r12_x0 $i]
    set ring [expr {$side < 0 ? $r12_x0 + 0.2 : $r12_x1 - 0.2}]
    foreach y [list $top_pad $bottom_pad] {
        rect li [expr {min($ring, $x)}] [expr {$y - 0.5}] [expr {max($ring, $x)}] [expr {$y + 0.5}]
    }
}

# R5: vtop at the top of unit 1, r5_1 across the bottom, vref from the top of unit 0
set u0 [unit_x $r5_x0 0]
set u1 [unit_x $r5_x0 1]
set r5_top [expr {$r5_y1 - ($pad_far + $pad_near) / 2}]
set r5_bottom [expr {$r5_y0 + ($pad_far + $pad_near) / 2}]
vwire m1 $u1 $r5_top [track_y top [dict get $top_rows vtop]]
via via1 $u1 [track_y top [dict get $top_rows vtop]]
rect m1 [expr {$u0 - $pad_half}] [expr {$r5_y0 + $pad_far}] [expr {$u1 + $pad_half}] [expr {$r5_y0 + $pad_near}]

# R6: sixteen rows in series, vref at the top left, vhalf at the left middle, vssa at the bottom left
proc row_y {r} {
    global r6_y1 res_edge res_pitch
    return [expr {$r6_y1 - $res_edge - $r * $res_pitch}]
}
set left_x [expr {$r6_x0 + ($pad_far + $pad_near) / 2}]
for {set r 0} {$r < 15} {incr r} {
    if {$r % 2 == 0} {
        set x0 [expr {$r6_x1 - $pad_near}]
        set x1 [expr {$r6_x1 - $pad_far}]
    } else {
        set x0 [expr {$r6_x0 + $pad_far}]
        set x1 [expr {$r6_x0 + $pad_near}]
    }
    rect m1 $x0 [expr {[row_y [expr {$r + 1}]] - $pad_half}] $x1 [expr {[row_y $r] + $pad_half}]
}
rect li [expr {$r6_x0 + 0.2}] [expr {[row_y 15] - 0.5}] [expr {$r6_x0 + 1.2}] [expr {[row_y 15] + 0.5}]

# vref: R5 unit 0 down in m3, across in m2, to the top row of R6
set vref_y [expr {$r6_y1 + 2.4}]
via via1 $u0 [expr {$r5_top - 0.45}]
vwire m2 $u0 [expr {$r5_top - 0.45}] [expr {$r5_top + 0.45}]
via via2 $u0 [expr {$r5_top + 0.45}]
vwire m3 $u0 [expr {$r5_top + 0.45}] $vref_y
via via2 $u0 $vref_y
hwire m2 $left_x $u0 $vref_y
via via1 $left_x $vref_y
vwire m1 $left_x [row_y 0] $vref_y
port_label vref m2 [expr {($left_x + $u0) / 2}] $vref_y

# vhalf: rows 7 and 8 up to the top plate of Cvh in m4
set y7 [row_y 7]
set y8 [row_y 8]
set ymid [expr {($y7 + $y8) / 2}]
via via1 $left_x $y8
vwire m2 $left_x $y8 $ymid
via via2 $left_x $ymid
vwire m3 $left_x $ymid $y7
via via3 $left_x $y7
vwire m4 $left_x $y7 [expr {$cap_y0 + 1.2}]
port_label vhalf m4 $left_x [expr {$r6_y1 + 1.0}]

# vssa: Cvh bottom plate down to the R6 guard ring
set tab_x [expr {round(100 * ($cap_x0 + 0.7 * ($cap_x1 - $cap_x0))) / 100.0}]
set ring_y [expr {$r6_y1 - 0.265}]
rect li [expr {$tab_x - 0.4}] [expr {$ring_y - 0.085}] [expr {$tab_x + 0.4}] [expr {$ring_y + 0.5}]
via mcon $tab_x [expr {$ring_y + 0.15}]
vwire m1 $tab_x [expr {$ring_y + 0.15}] [expr {$ring_y + 0.9}]
via via1 $tab_x [expr {$ring_y + 0.9}]
vwire m2 $tab_x [expr {$ring_y + 0.9}] [expr {$ring_y + 1.7}]
via via2 $tab_x [expr {$ring_y + 1.7}]
vwire m3 $tab_x [expr {$ring_y + 1.7}] [expr {$cap_y0 + 0.5}]
port_label vssa m1 $tab_x [expr {$ring_y + 0.5}]

# pnp array: Q1 in the centre, Q2 around it, dummies in the ring
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$q_x0 + $i * $pnp_pitch}]
        set y [expr {$q_y0 + $j * $pnp_pitch}]
        set dummy [expr {$i == 0 || $i == 4 || $j == 0 || $j == 4}]
        # base to collector ring, and a dummy's emitter to both
        rect li [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + ($dummy ? 1.8 : 1.1)}]
        if {$dummy} continue
        set ex [expr {$x + $emitter_centre}]
        if {$i == 2 && $j == 2} {
            via via1 $ex [expr {$y + 2.3}]
        } else {
            via via1 $ex [expr {$y + 4.3}]
        }
    }
}
for {set j 1} {$j < 4} {incr j} {
    set y [expr {$q_y0 + $j * $pnp_pitch + 4.3}]
    hwire m2 $x_ne2 [expr {$q_x0 + 3 * $pnp_pitch + $emitter_centre}] $y
    via via2 $x_ne2 $y
}
set na_y [expr {$q_y0 + 2 * $pnp_pitch + 2.3}]
hwire m2 $x_na [expr {$q_x0 + 2 * $pnp_pitch + $emitter_centre}] $na_y
via via2 $x_na $na_y

# channel to the matched array
set y [track_y bottom [dict get $bottom_rows na]]
via via2 $x_na $y
vwire m3 $x_na $y $na_y
set y [track_y bottom [dict get $bottom_rows ne2]]
via via2 $x_ne2 $y
vwire m3 $x_ne2 $y [expr {$q_y0 + 3 * $pnp_pitch + 4.3}]

# ports on the bank tracks
foreach {net bank} {vtop top trh top nb top na bottom} {
    set span [dict get [set ${bank}_spans] $net]
    port_label $net m2 [expr {[lindex $span 0] + $res_pitch / 2}] [track_y $bank [dict get [set ${bank}_rows] $net]]
}

select top cell
puts "vref_core: [lmap value [box values] {expr {$value / 200.0}}] um"
gds write vref_core.gds
quit -noprompt
