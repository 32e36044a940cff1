# OUTPUT FOLDER
# The path is taken from the working folder, so the script must start in the repository's root.
set out [file normalize build/layout]
file mkdir $out
cd $out
snap internal
drc off

# GEOMETRY HELPERS
# Coordinates are in um and go to Magic's 5 nm internal grid.
proc u {value} {return [expr {int(round($value * 200.0))}]}

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}] ] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc via1 {x y} {pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13}
proc via2 {x y} {pad metal2 $x $y 0.185; pad metal3 $x $y 0.2; pad via2 $x $y 0.14}
proc via3 {x y} {pad metal3 $x $y 0.25; pad metal4 $x $y 0.2; pad via3 $x $y 0.16}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    paint_box $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc label_at {text layer x y} {
    pad $layer $x $y 0.2
    box values [u $x] [u $y] [u $x] [u $y]
    label $text FreeSans 0.3 0 0 0 c $layer
}

# KIT DEVICES
# Each device cell is made once by the kit's generator and read back from its .mag file for the
# places of its contacts.
array set made {}
proc device_cell {gen params} {
    global made out leaf
    set key "$gen $params"
    if {[info exists made($key)]} {return $made($key)}
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    load $cell
    save $out/$cell
    load $leaf
    set made($key) $cell
    return $cell
}

proc read_rects {cell} {
    global out
    set file [open $out/$cell.mag]
    set layer ""
    set rects {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $layer [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $file
    return $rects
}

# Contacts of a transistor cell: diffusion strips, gate contact rows, bottom guard bar, outline
proc mos_geometry {cell} {
    set strips {}
    set top {}
    set bottom {}
    set ring {}
    set xs {}
    set ys {}
    foreach r [read_rects $cell] {
        lassign $r layer x1 y1 x2 y2
        if {$layer ne "checkpaint"} {lappend xs $x1 $x2; lappend ys $y1 $y2}
        switch $layer {
            ndiffc - pdiffc {lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2]}
            polycont {
                if {$y1 > 0} {lappend top [list $x1 $x2 $y1 $y2]} else {lappend bottom [list $x1 $x2 $y1 $y2]}
            }
            viali {lappend ring [list $x1 $y1 $x2 $y2]}
        }
    }
    set strips [lsort -real -index 0 $strips]
    set ymin [tcl::mathfunc::min {*}$ys]
    set bar {}
    foreach r $ring {
        lassign $r x1 y1 x2 y2
        if {$y1 < $ymin + 0.5} {
            if {$bar eq ""} {set bar [list $x1 $y1 $x2 $y2]} else {
                lassign $bar a b c d
                set bar [list [expr {min($a, $x1)}] $b [expr {max($c, $x2)}] $d]
            }
        }
    }
    return [dict create strips $strips top $top bottom $bottom bar $bar \
        outline [list [tcl::mathfunc::min {*}$xs] $ymin [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
}

# LEAF STATE
# risers: net -> list of {x y layer}; a pin's riser runs from y to the net's track.
# met3: vertical metal3 spans, checked against each other before the cell is finished.
proc leaf_begin {name} {
    global leaf risers met3 row_bottom ROW_TOP upper_bottom upper_top
    set leaf $name
    set row_bottom $ROW_TOP
    set upper_bottom 0
    set upper_top 0
    load $name
    set risers [dict create]
    set met3 {}
}

proc add_riser {net x y {layer metal3}} {
    global risers
    dict lappend risers $net [list $x $y $layer]
}

# Device row: every device's outline top sits at y = -1.
set ROW_TOP -1.0
set SLOT 0.8

# Places a transistor in a column that starts at x, mirrored about the column's centre line when
# asked, and wires its terminals: the even diffusion strips (a) and the odd ones (b) on metal2
# bars, the gate contacts on metal1 bars, and the guard ring's bottom bar. Each then rises on metal3
# from a slot of its own.
proc mos {name gen params x nets {mirror 0} {upper 0}} {
    global ROW_TOP SLOT row_bottom upper_bottom upper_top
    set cell [device_cell $gen [concat $params {viagb 100}]]
    set g [mos_geometry $cell]
    lassign [dict get $g outline] ox1 oy1 ox2 oy2
    # lower row hangs from ROW_TOP; the upper row stands upside down on upper_bottom
    if {$upper} {
        set Y [list apply {{base yl} {expr {$base - $yl}}} [expr {$upper_bottom + $oy2}]]
        set upper_top [expr {max($upper_top, $upper_bottom + $oy2 - $oy1)}]
    } else {
        set Y [list apply {{base yl} {expr {$base + $yl}}} [expr {$ROW_TOP - $oy2}]]
        set row_bottom [expr {min($row_bottom, $ROW_TOP - $oy2 + $oy1)}]
    }
    # the gate stack sits left of the outline, or right of it when mirrored
    set left_room 0.9
    set ox [expr {$x + $left_room - $ox1}]
    set strips [dict get $g strips]
    set width_needed [expr {0.55 + 3 * $SLOT}]
    set span [expr {$ox2 - $ox1}]
    set right_edge [expr {$x + 2 * $left_room + max($span, $width_needed)}]
    set center [expr {($x + $right_edge) / 2.0}]
    set m [expr {$mirror ? 1 : 0}]
    # in local terms: device-relative x, turned to absolute after mirroring about the column centre
    set X [list apply {{ox center m xl} {
        set a [expr {$ox + $xl}]
        if {$m} {return [expr {2 * $center - $a}]} else {return $a}
    }} $ox $center $m]
    set orient [lindex {0 h v 180} [expr {$mirror + 2 * $upper}]]
    getcell $cell $orient child 0 0 parent [u [{*}$X 0]] [u [{*}$Y 0]]
    identify $name

    set ringl [{*}$X $ox1]
    set ringr [{*}$X $ox2]
    set xlo [expr {min($ringl, $ringr)}]
    set xhi [expr {max($ringl, $ringr)}]
    set gate_x [expr {$mirror ? $xhi + 0.45 : $xlo - 0.45}]
    set slot0 [expr {$mirror ? $xhi - 0.55 : $xlo + 0.55}]
    set dir [expr {$mirror ? -1 : 1}]

    # diffusion bars: a near the top of the strips, b near the bottom
    foreach {term parity} {a 0 b 1} {
        set xs {}
        set k 0
        foreach s $strips {
            if {$k % 2 == $parity} {lappend xs [{*}$X [lindex $s 0]]}
            incr k
        }
        if {$xs eq ""} continue
        lassign [lindex $strips 0] - sy1 sy2
        set y1 [expr {$sy1 - 0.06}]
        set y2 [expr {$sy2 + 0.06}]
        set yb [{*}$Y [expr {$parity == 0 ? $y2 - 0.16 : $y1 + 0.16}]]
        set slot [expr {$slot0 + $dir * $parity * $SLOT}]
        foreach sx $xs {via1 $sx $yb}
        set all [concat $xs $slot]
        hwire metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.16}] [expr {[tcl::mathfunc::max {*}$all] + 0.16}] $yb 0.32
        add_riser [dict get $nets $term] $slot $yb
    }

    # gate rows joined at the gate stack
    set rows {}
    foreach row {top bottom} {if {[dict get $g $row] ne ""} {lappend rows $row}}
    set stack_y {}
    foreach row $rows {
        set xs {}
        foreach c [dict get $g $row] {
            lassign $c cx1 cx2 cy1 cy2
            lappend xs [{*}$X $cx1] [{*}$X $cx2]
        }
        set gy1 [{*}$Y [expr {[lindex [lindex [dict get $g $row] 0] 2] - 0.03}]]
        set gy2 [{*}$Y [expr {[lindex [lindex [dict get $g $row] 0] 3] + 0.03}]]
        set gy [expr {($gy1 + $gy2) / 2}]
        lappend xs $gate_x
        paint_box metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.03}] $gy1 [expr {[tcl::mathfunc::max {*}$xs] + 0.03}] $gy2
        via1 $gate_x $gy
        lappend stack_y $gy
    }
    if {[llength $stack_y] == 2} {vwire metal2 $gate_x {*}[lsort -real $stack_y] 0.32}
    set toward [expr {$upper ? [tcl::mathfunc::min {*}$stack_y] : [tcl::mathfunc::max {*}$stack_y]}]
    add_riser [dict get $nets g] $gate_x $toward

    # guard ring bar
    if {[dict exists $nets r]} {
        lassign [dict get $g bar] bx1 by1 bx2 by2
        set by [{*}$Y [expr {($by1 + $by2) / 2}]]
        set slot [expr {$slot0 + $dir * 2 * $SLOT}]
        set xs [list [{*}$X $bx1] [{*}$X $bx2] [expr {$slot - 0.16}] [expr {$slot + 0.16}]]
        paint_box metal1 [tcl::mathfunc::min {*}$xs] [{*}$Y [expr {$by1 - 0.03}]] [tcl::mathfunc::max {*}$xs] [{*}$Y [expr {$by2 + 0.03}]]
        via1 $slot $by
        add_riser [dict get $nets r] $slot $by
    }
    return [expr {$right_edge + 0.45}]
}

# Vertical res_high_po with its guard ring left to the substrate: the top terminal rises from its
# own strip, the bottom one is taken sideways on metal1 to a slot right of the body.
proc res {name gen params x top_net bottom_net} {
    global ROW_TOP SLOT row_bottom
    set cell [device_cell $gen $params]
    set rects [read_rects $cell]
    set xs {}
    set ys {}
    set m1 {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "checkpaint"} continue
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        if {$layer eq "xpolycontact"} {lappend m1 [list $x1 $y1 $x2 $y2]}
    }
    set ox1 [tcl::mathfunc::min {*}$xs]
    set ox2 [tcl::mathfunc::max {*}$xs]
    set oy2 [tcl::mathfunc::max {*}$ys]
    set oy [expr {$ROW_TOP - $oy2}]
    set row_bottom [expr {min($row_bottom, $oy + [tcl::mathfunc::min {*}$ys])}]
    set ox [expr {$x + 0.5 - $ox1}]
    getcell $cell child 0 0 parent [u $ox] [u $oy]
    identify $name
    set m1 [lsort -real -index 1 $m1]
    lassign [lindex $m1 1] tx1 ty1 tx2 ty2
    lassign [lindex $m1 0] bx1 by1 bx2 by2
    set cx [expr {$ox + ($tx1 + $tx2) / 2}]
    set yt [expr {$oy + ($ty1 + $ty2) / 2}]
    set yb [expr {$oy + ($by1 + $by2) / 2}]
    set half [expr {max(0.16, ($tx2 - $tx1) / 2)}]
    paint_box metal1 [expr {$cx - $half}] [expr {$oy + $ty1}] [expr {$cx + $half}] [expr {$oy + $ty2}]
    paint_box metal1 [expr {$cx - $half}] [expr {$oy + $by1}] [expr {$cx + $half}] [expr {$oy + $by2}]
    via1 $cx $yt
    add_riser $top_net $cx $yt
    set side [expr {$ox + $ox2 + 0.6}]
    hwire metal1 $cx $side $yb 0.32
    via1 $side $yb
    add_riser $bottom_net $side $yb
    return [expr {$side + 0.8}]
}

# MIM capacitor below the device row, top edge at y. Its top plate rises on metal4, the bottom
# plate on metal3 from its left edge.
proc cap {name w l x y top_net bottom_net} {
    global row_bottom
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    set xs {}
    set ys {}
    set plate {}
    foreach r [read_rects $cell] {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "checkpaint"} continue
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        if {$layer eq "mimcapcontact"} {set plate [list $x1 $y1 $x2 $y2]}
    }
    set ox [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set oy [expr {$y - [tcl::mathfunc::max {*}$ys]}]
    getcell $cell child 0 0 parent [u $ox] [u $oy]
    identify $name
    set row_bottom [expr {min($row_bottom, $oy + [tcl::mathfunc::min {*}$ys])}]
    lassign $plate px1 py1 px2 py2
    set top_x [riser_x [expr {$ox + $px1 + 0.4}] [expr {$ox + $px2 - 0.4}]]
    add_riser $top_net $top_x [expr {$oy + ($py1 + $py2) / 2}] metal4
    set left [expr {$ox + [tcl::mathfunc::min {*}$xs]}]
    set bottom_x [riser_x [expr {$left + 0.35}] [expr {$ox + $px2 - 0.4}]]
    add_riser $bottom_net $bottom_x [expr {$oy + [tcl::mathfunc::max {*}$ys] - 0.3}] plate
    return [expr {$x + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 1.5}]
}

# First x from lo to hi at least 0.8 from every riser so far
proc riser_x {lo hi} {
    global risers
    set taken {}
    foreach net [dict keys $risers] {
        foreach r [dict get $risers $net] {lappend taken [lindex $r 0]}
    }
    for {set x $lo} {$x <= $hi} {set x [expr {$x + 0.1}]} {
        set ok 1
        foreach t $taken {if {abs($t - $x) < 0.8} {set ok 0; break}}
        if {$ok} {return $x}
    }
    error "no riser room from $lo to $hi"
}

# First x from start at which an upper-row device's gate stack and slots keep clear of the lower
# row's risers. A lower riser ends at its track, so it is in the way only when its track is no lower
# than the track of the upper pin above it.
proc track_index {spec net} {
    set k 0
    foreach entry $spec {
        if {[lsearch [lindex $entry 0] $net] >= 0} {return $k}
        incr k
    }
    error "no track for $net"
}

proc clear_x {start spec nets} {
    global risers
    set lower {}
    foreach net [dict keys $risers] {
        foreach r [dict get $risers $net] {lappend lower [list [lindex $r 0] [track_index $spec $net] $net]}
    }
    for {set x $start} {$x < $start + 100} {set x [expr {$x + 0.1}]} {
        set ok 1
        foreach {pin offset} {g 0.45 a 1.45 b 2.25 r 3.05} {
            set net [dict get $nets $pin]
            set k [track_index $spec $net]
            foreach t $lower {
                lassign $t tx tk tnet
                set dx [expr {abs($tx - $x - $offset)}]
                if {$dx < 0.8 && ($tnet ne $net && $tk >= $k || $tnet eq $net && $dx > 0.01)} {set ok 0; break}
            }
            if {!$ok} break
        }
        if {$ok} {return $x}
    }
    error "no clear place from $start"
}

# TRACKS
proc track_height {spec} {
    set h 0.0
    foreach entry $spec {
        set gap [expr {[llength $entry] > 2 ? [lindex $entry 2] : 0.5}]
        set h [expr {$h + $gap + [lindex $entry 1]}]
    }
    return [expr {$h + 1.0}]
}

# tracks: list of {nets width}; nets sharing a track must not overlap in x. Shared nets run the
# whole cell width so that abutted cells join.
proc tracks {spec shared width} {
    global risers track_y track_x met3 leaf_width
    set leaf_width $width
    array unset track_x
    set y 0.0
    set previous 0.0
    array set track_y {}
    foreach entry $spec {
        lassign $entry nets w
        set gap [expr {[llength $entry] > 2 ? [lindex $entry 2] : 0.5}]
        set y [expr {$previous + $gap + $w / 2.0}]
        set previous [expr {$y + $w / 2.0}]
        foreach net $nets {
            set track_y($net) [list $y $w]
            set xs {}
            if {[dict exists $risers $net]} {
                foreach r [dict get $risers $net] {
                    lassign $r rx ry layer
                    lappend xs $rx
                    if {$layer eq "metal4"} {
                        vwire metal4 $rx $ry $y 0.4
                        via3 $rx $y
                        lappend met3 [list $rx $y $y $net]
                    } else {
                        vwire metal3 $rx $ry $y 0.4
                        if {$layer eq "metal3"} {via2 $rx $ry}
                        lappend met3 [list $rx $ry $y $net]
                    }
                    via2 $rx $y
                }
            }
            if {[lsearch $shared $net] >= 0} {
                hwire metal2 0 $width $y $w
                set track_x($net) [list 0 $width]
                label_at $net metal2 0.3 $y
            } elseif {$xs ne ""} {
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
                hwire metal2 $x1 $x2 $y $w
                set track_x($net) [list $x1 $x2]
                label_at $net metal2 [expr {$x1 + 0.2}] $y
            }
        }
    }
    return [expr {$previous + 1.0}]
}

# Port stub: metal3 from the net's track to the cell's top edge at x
proc port {net x top} {
    global track_y track_x met3 leaf ports
    lassign $track_y($net) y w
    lassign $track_x($net) x1 x2
    if {$x < $x1 + 0.2 || $x > $x2 - 0.2} {
        set x1 [expr {min($x1, $x - 0.3)}]
        set x2 [expr {max($x2, $x + 0.3)}]
        foreach other [array names track_x] {
            if {$other eq $net || [lindex $track_y($other) 0] != $y} continue
            lassign $track_x($other) o1 o2
            if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {error "$leaf: port $net at $x runs into $other"}
        }
        hwire metal2 $x1 $x2 $y $w
        set track_x($net) [list $x1 $x2]
    }
    set ports($leaf,$net) $x
    vwire metal3 $x $y $top 0.4
    via2 $x $y
    lappend met3 [list $x $y $top $net]
}

# Free metal3 column nearest x for a span from y1 to y2
proc free_x {x y1 y2 {step 0.8}} {
    global met3 leaf_width
    for {set k 0} {$k < 200} {incr k} {
        foreach candidate [list [expr {$x + $k * $step / 2}] [expr {$x - $k * $step / 2}]] {
            set ok [expr {$candidate > 0.6 && $candidate < $leaf_width - 0.6}]
            foreach s $met3 {
                lassign $s sx sy1 sy2
                if {abs($sx - $candidate) < 0.7 && $y1 < [expr {max($sy1, $sy2)}] + 0.35 && $y2 > [expr {min($sy1, $sy2)}] - 0.35} {set ok 0; break}
            }
            if {$ok} {return $candidate}
        }
    }
    error "no free column near $x"
}

proc is_free {x y1 y2} {
    global met3
    foreach s $met3 {
        lassign $s sx sy1 sy2
        if {abs($sx - $x) < 0.7 && $y1 < max($sy1, $sy2) + 0.35 && $y2 > min($sy1, $sy2) - 0.35} {return 0}
    }
    return 1
}

# Ports of two nets at mirror places about the axis
proc port_pair {left right axis top} {
    global track_y track_x
    lassign $track_y($left) yl
    lassign $track_y($right) yr
    lassign $track_x($left) x1 x2
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {($x1 + $x2) / 2 + (($k % 2) ? -1 : 1) * ($k / 2) * 0.2}]
        if {[is_free $x $yl $top] && [is_free [expr {2 * $axis - $x}] $yr $top]} {
            port $left $x $top
            port $right [expr {2 * $axis - $x}] $top
            return
        }
    }
    error "no mirrored place for $left and $right"
}

proc check_met3 {} {
    global met3 leaf
    set n [llength $met3]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $met3 $i] x1 a1 b1 net1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $met3 $j] x2 a2 b2 net2
            if {$net1 eq $net2 && abs($x1 - $x2) < 0.01} continue
            if {abs($x1 - $x2) < 0.7 && min($a1, $b1) < max($a2, $b2) + 0.35 && min($a2, $b2) < max($a1, $b1) + 0.35} {
                error "$leaf: metal3 of $net1 at $x1 meets $net2 at $x2"
            }
        }
    }
}

# Port in the middle of its track's free columns
proc port_auto {net top} {
    global track_y track_x
    lassign $track_y($net) y
    lassign $track_x($net) x1 x2
    set x [free_x [expr {($x1 + $x2) / 2}] $y $top]
    port $net $x $top
    return $x
}

proc leaf_end {top} {
    global leaf leaf_width row_bottom dims track_y tys
    set dims($leaf) [list $leaf_width $row_bottom $top]
    foreach net [array names track_y] {set tys($leaf,$net) [lindex $track_y($net) 0]}
    check_met3
    select top cell
    save $leaf
}

# DELAY CELL
# Pair in the middle with the loads beside it, the two tails at the ends, the capacitors under.
set NFET sky130_fd_pr__nfet_01v8
set LVT sky130_fd_pr__nfet_01v8_lvt
set PFET sky130_fd_pr__pfet_01v8
set RING_TRACKS {{vss 1.0} {vdd 1.0} {vbn 0.4} {vbb 0.4} {vbp 0.4}}
set RING_SHARED {vss vdd vbn vbb vbp}

leaf_begin delay_cell
set x0 0.3
set x1 [mos xtail_band $NFET {w 8.5 l 2 nf 4} $x0 {a vss b tail g vbb r vss}]
set x2 [mos xin_p $LVT {w 4 l 0.3 nf 10} $x1 {a tail b outn g inp r vss}]
set x3 [mos xload_n $PFET {w 4 l 0.15 nf 2} $x2 {a vdd b outn g vbp r vdd}]
set x4 [mos xload_p $PFET {w 4 l 0.15 nf 2} $x3 {a vdd b outp g vbp r vdd} 1]
set x5 [mos xin_n $LVT {w 4 l 0.3 nf 10} $x4 {a tail b outp g inn r vss} 1]
set x6 [mos xtail_fast $NFET {w 9.75 l 3 nf 2} $x5 {a vss b tail g vbn r vss} 1]
set cap_top [expr {$row_bottom - 1.5}]
set c1 [cap xtail_cap 8 8 [expr {$x0 + 2.5}] $cap_top tail vss]
set c2 [cap xcap_n 4.6 4.6 [expr {max($c1, $x1 + 2.5)}] $cap_top outn vss]
set c3 [cap xcap_p 4.6 4.6 [expr {max($c2, $x4)}] $cap_top outp vss]
set width [expr {max($x6, $c3) + 0.3}]
set top [tracks [concat $RING_TRACKS {{tail 0.4 1.2} {outn 0.4 1.2} {outp 0.4 1.2} {inp 0.4 1.2} {inn 0.4 1.2}}] $RING_SHARED $width]
foreach net {inp inn outp outn} {port_auto $net $top}
leaf_end $top

# REPLICA BIAS
leaf_begin replica_bias
set x 0.3
set x [mos xrep_tail_band $NFET {w 8.5 l 2 nf 20} $x {a vss b rep_tail g vbb r vss}]
set x [mos xrep_tail_fast $NFET {w 8.125 l 1 nf 4} $x {a vss b rep_tail g vbn r vss}]
set xa $x
set x [mos xrep_in $LVT {w 4 l 0.3 nf 50} $x {a rep_tail b rep g vdd r vss}]
set x [mos xrep_load $PFET {w 4 l 0.15 nf 10} $x {a vdd b rep g vbp r vdd}]
set x [mos xshift_rep $NFET {w 8 l 4 nf 8} $x {a sh_rep b vdd g rep r vss}]
set x [mos xsink_rep $NFET {w 8 l 2 nf 2} $x {a vss b sh_rep g ibias r vss}]
set x [mos xbias_diode $NFET {w 4 l 2 nf 1} $x {a ibias b vss g ibias r vss}]
set x [mos xpb_sink $NFET {w 4 l 2 nf 1} $x {a pbias b vss g ibias r vss}]
set x [mos xpb_diode $PFET {w 4 l 1 nf 1} $x {a pbias b vdd g pbias r vdd}]
set x [mos xota_tail $PFET {w 8 l 1 nf 2} $x {a vdd b ota_tail g pbias r vdd}]
set x [mos xota_rep $PFET {w 8 l 0.5 nf 8} $x {a ota_tail b mirror g sh_rep r ota_tail}]
set x [mos xota_ref $PFET {w 8 l 0.5 nf 8} $x {a ota_tail b vbp g sh_ref r ota_tail}]
set x [mos xmir_diode $LVT {w 6 l 4 nf 2} $x {a vss b mirror g mirror r vss}]
set x [mos xmir_out $LVT {w 6 l 4 nf 2} $x {a vss b vbp g mirror r vss}]
set x [mos xsink_ref $NFET {w 8 l 2 nf 2} $x {a vss b sh_ref g ibias r vss}]
set x [mos xshift_ref $NFET {w 8 l 4 nf 8} $x {a sh_ref b vdd g vref r vss}]
set RES035 sky130_fd_pr__res_high_po_0p35
set x [res xdiv1 $RES035 {l 6} $x vdd vref]
set x [res xdiv2 $RES035 {l 6} $x vref div_a]
set x [res xdiv3 $RES035 {l 6} $x div_a div_b]
set x [res xdiv4 $RES035 {l 6} $x div_b vss]
set cap_top [expr {$row_bottom - 1.5}]
set c1 [cap xvref_cap 30 30 2.0 $cap_top vref vdd]
set c2 [cap xcomp 26 26 [expr {$c1 + 1.0}] $cap_top vbp rep]
set width [expr {max($x, $c2) + 0.3}]
set top [tracks [concat $RING_TRACKS {{rep_tail 0.4} {rep 0.4} {sh_rep 0.4} {sh_ref 0.4} {ibias 0.4} {pbias 0.4}
    {ota_tail 0.4} {mirror 0.4} {vref 0.4} {div_a 0.4} {div_b 0.4}}] $RING_SHARED $width]
port_auto ibias $top
leaf_end $top

# DOUBLER
# Cell A (I on top) on the left, cell B its mirror image on the right, so ip and qp see the same
# devices and wiring. The bias diode and the loads sit on the axis.
proc doubler_half {side x} {
    global NFET LVT
    if {$side eq "a"} {
        set m 0; set i ip; set n in; set ils ip_ls; set nls in_ls; set q qp_ls; set qn qn_ls
        set t tail_a; set xx xa; set yy ya
    } else {
        set m 1; set i qp; set n qn; set ils qp_ls; set nls qn_ls; set q ip_ls; set qn in_ls
        set t tail_b; set xx xb; set yy yb
    }
    set names [list xsink_${i} xshift_${i} xsink_${n} xshift_${n} xtail_${side} xlow_${side}_p xlow_${side}_n \
        xup_${side}_1 xup_${side}_2 xup_${side}_3 xup_${side}_4]
    set devices [list \
        [list $NFET {w 8 l 1 nf 2} [list a vss b $ils g ibias r vss]] \
        [list $LVT {w 4 l 0.15 nf 1} [list a vdd b $ils g $i r vss]] \
        [list $NFET {w 8 l 1 nf 2} [list a vss b $nls g ibias r vss]] \
        [list $LVT {w 4 l 0.15 nf 1} [list a vdd b $nls g $n r vss]] \
        [list $NFET {w 8 l 1 nf 15} [list a vss b $t g ibias r vss]] \
        [list $LVT {w 10 l 0.15 nf 1} [list a $t b $xx g $q r vss]] \
        [list $LVT {w 10 l 0.15 nf 1} [list a $t b $yy g $qn r vss]] \
        [list $LVT {w 4 l 0.15 nf 1} [list a $xx b outn g $i r vss]] \
        [list $LVT {w 4 l 0.15 nf 1} [list a $xx b outp g $n r vss]] \
        [list $LVT {w 4 l 0.15 nf 1} [list a $yy b outp g $i r vss]] \
        [list $LVT {w 4 l 0.15 nf 1} [list a $yy b outn g $n r vss]]]
    return [list $names $devices]
}

leaf_begin doubler
set x 0.3
set columns {}
lassign [doubler_half a $x] names devices
foreach name $names device $devices {
    lassign $device gen params nets
    set next [mos $name $gen $params $x $nets]
    lappend columns [list $x [expr {$next - $x}]]
    set x $next
}
set RES141 sky130_fd_pr__res_high_po_1p41
set x_start $x
set x [res xload_p $RES141 {l 1.84} $x vdd outp]
set x [mos xbias_diode $NFET {w 8 l 1 nf 1} $x {a ibias b vss g ibias r vss}]
set x [res xload_n $RES141 {l 1.84} $x vdd outn]
set axis [expr {($x_start + $x) / 2.0}]
set x_end $x
lassign [doubler_half b 0] names devices
foreach name $names device $devices column $columns {
    lassign $device gen params nets
    lassign $column cx cw
    set x [expr {2 * $axis - $cx - $cw}]
    mos $name $gen $params $x $nets 1
}
set width [expr {2 * $axis}]
set top [tracks {{vss 1.0} {vdd 1.0} {ibias 0.4} {{tail_a tail_b} 0.4} {ip_ls 0.4} {qp_ls 0.4} {in_ls 0.4} {qn_ls 0.4}
    {{xa xb} 0.4} {{ya yb} 0.4} {outp 0.4 1.0} {outn 0.4 1.0} {{ip qp} 0.4 1.2} {{in qn} 0.4 1.2}} {vss vdd} $width]
foreach {left right} {ip qp in qn} {port_pair $left $right $axis $top}
foreach net {outp outn ibias} {port_auto $net $top}
leaf_end $top

# TAP
# Input stage on the lower row, mirror load and drivers upside down above the tracks
set TAP_TRACKS {{ibias 0.4} {inp_ls 0.4} {inn_ls 0.4} {tail 0.4} {inp 0.4 1.2} {inn 0.4 1.2} {mirror 0.4 1.2} {amp 0.4}
    {vss 1.0} {vdd 1.0} {mid 0.4} {out 0.4}}
leaf_begin tap
set upper_bottom [expr {[track_height $TAP_TRACKS] + 0.5}]
set x 0.3
set x [mos xbias_diode $NFET {w 8 l 1 nf 1} $x {a ibias b vss g ibias r vss}]
set x [mos xsink_p $NFET {w 8 l 1 nf 1} $x {a vss b inp_ls g ibias r vss}]
set x [mos xsink_n $NFET {w 8 l 1 nf 1} $x {a vss b inn_ls g ibias r vss}]
set x [mos xtail $NFET {w 8 l 1 nf 4} $x {a vss b tail g ibias r vss}]
set x [mos xshift_p $LVT {w 4 l 0.15 nf 1} $x {a vdd b inp_ls g inp r vss}]
set x [mos xshift_n $LVT {w 4 l 0.15 nf 1} $x {a vdd b inn_ls g inn r vss}]
set x [mos xpair_p $LVT {w 2 l 0.15 nf 1} $x {a tail b mirror g inp_ls r vss}]
set x [mos xpair_n $LVT {w 2 l 0.15 nf 1} $x {a tail b amp g inn_ls r vss}]
set lower_end $x
set x 0.3
set x [mos xload_diode $PFET {w 2 l 0.15 nf 1} [clear_x $x $TAP_TRACKS {a vdd b mirror g mirror r vdd}] {a vdd b mirror g mirror r vdd} 0 1]
set x [mos xload_out $PFET {w 2 l 0.15 nf 1} [clear_x $x $TAP_TRACKS {a vdd b amp g mirror r vdd}] {a vdd b amp g mirror r vdd} 0 1]
set x [mos xinv1_p $PFET {w 1 l 0.15 nf 1} [clear_x $x $TAP_TRACKS {a vdd b mid g amp r vdd}] {a vdd b mid g amp r vdd} 0 1]
set x [mos xinv1_n $NFET {w 0.84 l 0.15 nf 1} [clear_x $x $TAP_TRACKS {a vss b mid g amp r vss}] {a vss b mid g amp r vss} 0 1]
set x [mos xinv2_p sky130_fd_pr__pfet_01v8_hvt {w 2 l 0.15 nf 1} [clear_x $x $TAP_TRACKS {a vdd b out g mid r vdd}] {a vdd b out g mid r vdd} 0 1]
set x [mos xinv2_n $NFET {w 1.3 l 0.15 nf 1} [clear_x $x $TAP_TRACKS {a vss b out g mid r vss}] {a vss b out g mid r vss} 0 1]
set width [expr {max($x, $lower_end) + 0.3}]
tracks $TAP_TRACKS {vss vdd} $width
set top [expr {$upper_top + 1.0}]
foreach net {inp inn ibias out} {port_auto $net $top}
leaf_end $top

# QUAD CORE
# Ring row: stages 4, 1, 3, 2 from the left, the right pair mirrored, so stage 3 is the mirror
# image of stage 1 and stage 2 of stage 4 and the paths I to Q and Q to I-bar match. The ring's
# links, the taps and the doublers meet on metal2 channels above and below the row.
leaf_begin quad_core
set met3 {}
lassign $dims(delay_cell) W ring_bottom ring_top
lassign $dims(tap) tap_w tap_bottom tap_top
lassign $dims(doubler) dbl_w dbl_bottom dbl_top
lassign $dims(replica_bias) rep_w rep_bottom rep_top
set axis [expr {2 * $W}]

# Places a leaf; orient is 0, h (mirrored about its own centre line), v or 180. The placement it
# returns turns leaf points into parent points.
proc place {name leaf x y orient} {
    global dims
    lassign $dims($leaf) w
    switch $orient {
        0 {set px $x; set py $y}
        h {set px [expr {$x + $w}]; set py $y}
        v {set px $x; set py $y}
        180 {set px [expr {$x + $w}]; set py $y}
    }
    getcell $leaf $orient child 0 0 parent [u $px] [u $py]
    identify $name
    return [list $px $py $orient]
}
proc at {placement x y} {
    lassign $placement px py orient
    switch $orient {
        0 {return [list [expr {$px + $x}] [expr {$py + $y}]]}
        h {return [list [expr {$px - $x}] [expr {$py + $y}]]}
        v {return [list [expr {$px + $x}] [expr {$py - $y}]]}
        180 {return [list [expr {$px - $x}] [expr {$py - $y}]]}
    }
}
# End of a leaf's port stub in the parent
proc port_end {placement leaf net} {
    global ports dims
    return [at $placement $ports($leaf,$net) [lindex $dims($leaf) 2]]
}
# Leaf track's y in the parent
proc track_at {placement leaf net} {
    global tys
    return [lindex [at $placement 0 $tys($leaf,$net)] 1]
}
# metal3 from a point to y, ending on a via2
proc drop {net x y1 y2} {
    global met3
    vwire metal3 $x $y1 $y2 0.4
    via2 $x $y2
    lappend met3 [list $x $y1 $y2 $net]
}

# RING ROW
set stage4 [place xstage4 delay_cell 0 0 0]
set stage1 [place xstage1 delay_cell $W 0 0]
set stage3 [place xstage3 delay_cell [expr {2 * $W}] 0 h]
set stage2 [place xstage2 delay_cell [expr {3 * $W}] 0 h]
array set stage {1 stage1 2 stage2 3 stage3 4 stage4}

# top channel tracks, spaced wide to keep the links' coupling small
set PITCH 1.6
set channel {{s4p s2p} {s4n s2n} ip qp in qn}
set y [expr {$ring_top + 1.0}]
foreach entry $channel {
    foreach net $entry {set cy($net) $y}
    set y [expr {$y + $PITCH}]
}
set channel_top [expr {$y - $PITCH / 2}]

# taps upside down above the channel; I and Q at the inner ends of their stages, leaving a gap on
# the axis for the doubler's inputs
set tap_y [expr {$channel_top + 1.0 + $tap_top}]
set tap_s4 [place xtap_s4 tap 0 $tap_y v]
set tap_i [place xtap tap $W $tap_y v]
set tap_q [place xtap_q tap [expr {3 * $W - $tap_w}] $tap_y 180]
set tap_s2 [place xtap_s2 tap [expr {4 * $W - $tap_w}] $tap_y 180]

# doubler upside down above the taps, on the axis, with a channel between for its inputs
set upper_channel [expr {$tap_y - $tap_bottom + 1.0}]
foreach net {ip qp} {set uy($net) $upper_channel}
foreach net {in qn} {set uy($net) [expr {$upper_channel + $PITCH}]}
set dbl_y [expr {$upper_channel + $PITCH + 1.45 + $dbl_top}]
set doubler [place xdoubler doubler [expr {$axis - $dbl_w / 2}] $dbl_y v]

# dummy doubler under the ring, mirrored so its I inputs face stage 2
set lower_channel [expr {$ring_bottom - 2.0}]
set ly(s4p) $lower_channel
set ly(s2p) $lower_channel
set ly(s4n) [expr {$lower_channel - $PITCH}]
set ly(s2n) [expr {$lower_channel - $PITCH}]
set dummy_y [expr {$lower_channel - $PITCH - 1.45 - $dbl_top}]
set dummy [place xdoubler_dummy doubler [expr {$axis - $dbl_w / 2}] $dummy_y h]

# replica under the dummy, centred
set rep_y [expr {$dummy_y + $dbl_bottom - 2.0 - $rep_top}]
set replica [place xreplica replica_bias [expr {$axis - $rep_w / 2}] $rep_y 0]

# RING LINKS
# stage outputs and inputs: stage k drives the next; stage 1 takes stage 4 crossed
set links {
    stage4 outp s4p stage4 outn s4n stage1 inp s4n stage1 inn s4p
    stage1 outp ip stage1 outn in stage2 inp ip stage2 inn in
    stage2 outp s2p stage2 outn s2n stage3 inp s2p stage3 inn s2n
    stage3 outp qp stage3 outn qn stage4 inp qp stage4 inn qn
}
array set span {}
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}
foreach {inst pin net} $links {
    lassign [port_end [set $inst] delay_cell $pin] x y
    drop $net $x $y $cy($net)
    reach $net $x
}

# taps
foreach {placement net_p net_n} [list $tap_i ip in $tap_q qp qn $tap_s2 s2p s2n $tap_s4 s4p s4n] {
    foreach pin {inp inn} net [list $net_p $net_n] {
        lassign [port_end $placement tap $pin] x y
        drop $net $x $y $cy($net)
        reach $net $x
    }
}

# doubler inputs: down to the upper channel, along it to the axis gap, down to the top channel
foreach net {ip in qp qn} offset {-1.5 -2.4 1.5 2.4} {
    lassign [port_end $doubler doubler $net] x y
    drop $net $x $y $uy($net)
    set gap_x [expr {$axis + $offset}]
    hwire metal2 [expr {min($x, $gap_x) - 0.2}] [expr {max($x, $gap_x) + 0.2}] $uy($net) 0.4
    via2 $gap_x $uy($net)
    drop $net $gap_x $uy($net) $cy($net)
    reach $net $gap_x
}

# stage 2 and 4 outputs down the sides to the dummy doubler
foreach net {s4p s4n s2p s2n} x [list -1.2 -2.0 [expr {4 * $W + 1.2}] [expr {4 * $W + 2.0}]] {
    via2 $x $cy($net)
    drop $net $x $cy($net) $ly($net)
    reach $net $x
    set dummy_pin [dict get {s2p ip s2n in s4p qp s4n qn} $net]
    lassign [port_end $dummy doubler $dummy_pin] dx dy
    drop $net $dx $dy $ly($net)
    hwire metal2 [expr {min($x, $dx) - 0.2}] [expr {max($x, $dx) + 0.2}] $ly($net) 0.4
}

foreach net {ip in qp qn s4p s4n s2p s2n} {
    lassign $span($net) a b
    hwire metal2 [expr {$a - 0.2}] [expr {$b + 0.2}] $cy($net) 0.4
}

# SUPPLIES AND BIAS
# vss and vdd run down the left side outside the replica, vbn, vbb and vbp down the right side;
# every row's own track is carried out to them on metal2.
set left [expr {$axis - $rep_w / 2 - 1.5}]
set right [expr {$axis + $rep_w / 2 + 1.5}]
set rails [dict create vss [list $left 1.0] vdd [list [expr {$left - 1.5}] 1.0] \
    vbn [list $right 0.4] vbb [list [expr {$right + 0.8}] 0.4] vbp [list [expr {$right + 1.6}] 0.4]]
set rows [list $stage4 delay_cell $replica replica_bias]
foreach net {vss vdd vbn vbb vbp} {
    lassign [dict get $rails $net] rx rw
    set ys {}
    foreach {placement leaf} $rows {
        set ty [track_at $placement $leaf $net]
        lappend ys $ty
        set edge [expr {$rx < $axis ? [lindex [at $placement 0 0] 0] : [lindex [at $stage2 0 0] 0]}]
        if {$leaf eq "replica_bias" && $rx > $axis} {set edge [lindex [at $placement $rep_w 0] 0]}
        hwire metal2 [expr {min($rx, $edge)}] [expr {max($rx, $edge)}] $ty [expr {$net in {vss vdd} ? 1.0 : 0.4}]
        via2 $rx $ty
    }
    if {$net in {vss vdd}} {
        foreach {placement leaf from} [list $tap_s4 tap 0 $doubler doubler 0 $dummy doubler 0] {
            set ty [track_at $placement $leaf $net]
            lappend ys $ty
            set far [expr {$leaf eq "tap" ? 4 * $W : [lindex [at $placement 0 0] 0]}]
            hwire metal2 $rx [expr {$leaf eq "tap" ? $far : [lindex [at $placement 0 0] 0] + 1.0}] $ty 1.0
            via2 $rx $ty
        }
    }
    vwire metal3 $rx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $rw
    lappend met3 [list $rx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net]
    label_at $net metal3 $rx [tcl::mathfunc::min {*}$ys]
}

# PORT AND PROBE LABELS
foreach {placement leaf pin net} [list $replica replica_bias ibias irep $doubler doubler ibias idbl0 \
        $dummy doubler ibias idbl1 $tap_i tap ibias itap0 $tap_q tap ibias itap1 $tap_s2 tap ibias itap2 \
        $tap_s4 tap ibias itap3 $doubler doubler outp outp $doubler doubler outn outn $tap_i tap out tap_out] {
    lassign [port_end $placement $leaf $pin] x y
    label_at $net metal3 $x $y
}
foreach net {ip in qp qn s4p s4n s2p s2n} {
    lassign $span($net) a
    label_at $net metal2 [expr {$a + 0.1}] $cy($net)
}
label_at vbp metal2 [expr {$left + 3.0}] [track_at $stage4 delay_cell vbp]

check_met3
select top cell
save quad_core
gds write quad_core
quit -noprompt
