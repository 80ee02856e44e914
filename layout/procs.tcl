# procedures that every block's layout script sources: kit rules, shared spacings, rectangles,
# via stacks, placing a generated device, a bundle of metal2 tracks, tap rings, a common-centroid order

# kit rules (um)
array set rule {
    grid        0.005
    li_mcon     0.03
    m3_width    0.30
    mcon        0.17
    mcon_m1     0.06
    via1        0.26
    via1_metal  0.03
    via2        0.28
    via2_m2     0.045
    via2_m3     0.025
    via3        0.32
    via3_m3     0.03
    via3_m4     0.005
    tap         0.17
    tap_end     0.48
    tap_nwell   0.18
    nwell_space 1.27
    mim_m3      1.34
}

# spacings of this layout (um)
set track_width 0.4
set track_pitch 0.8
set riser_width 0.4
set riser_pitch 1.2
set clearance 0.6
set device_gap 0.4
set via_step 0.45
set resistor_margin 1.5
set mim_gap 1.2
set strap_width 1.0
set edge_margin 3.0

proc snap_um {value} {
    global rule
    return [format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap_um [expr {min($x1, $x2)}]]
    set right [snap_um [expr {max($x1, $x2)}]]
    set bottom [snap_um [expr {min($y1, $y2)}]]
    set top [snap_um [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

# centre snapped first, so a cut keeps its full size
proc square {layer x y size} {
    set x [snap_um $x]
    set y [snap_um $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon_at {x y} {
    global rule
    square li $x $y [expr {$rule(mcon) + 2 * $rule(li_mcon)}]
    square m1 $x $y [expr {$rule(mcon) + 2 * $rule(mcon_m1)}]
    square mcon $x $y $rule(mcon)
}

proc via1_at {x y} {
    global rule
    set pad [expr {$rule(via1) + 2 * $rule(via1_metal)}]
    square m1 $x $y $pad
    square m2 $x $y $pad
    square via1 $x $y $rule(via1)
}

proc via2_at {x y} {
    global rule
    square m2 $x $y [expr {$rule(via2) + 2 * $rule(via2_m2)}]
    square m3 $x $y [expr {max($rule(m3_width), $rule(via2) + 2 * $rule(via2_m3))}]
    square via2 $x $y $rule(via2)
}

proc via3_at {x y} {
    global rule
    square m3 $x $y [expr {$rule(via3) + 2 * $rule(via3_m3)}]
    square m4 $x $y [expr {max($rule(m3_width), $rule(via3) + 2 * $rule(via3_m4))}]
    square via3 $x $y $rule(via3)
}

# geometry probes
proc probe {cell layers x1 y1 x2 y2} {
    load $cell
    box values [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set found [box values]
    select clear
    return $found
}

proc make_device {generator args} {
    load scratch
    box values 0 0 0 0
    magic::gencell $generator probe_device {*}$args
    set made [instance list celldef probe_device]
    select cell probe_device
    delete
    return $made
}

proc place {master name x y {orientation 0}} {
    set placed [getcell $master child 0 0 parent [snap_um $x] [snap_um $y] $orientation]
    select cell $placed
    identify $name
    select clear
}

# mos terminals: source and drain stripes on metal1, gate pad on top
proc mos_geometry {generator w l} {
    set master [make_device $generator w $w l $l nf 1 guard 0 topc 1 botc 0]
    lassign [cell_bbox $master] left bottom right top
    lassign [probe $master {pdiff,ndiff,pdiffc,ndiffc,pfet,nfet,pfetlvt} $left $bottom $right $top] \
        diff_left diff_bottom diff_right diff_top
    set mid [expr {($diff_bottom + $diff_top) / 2.0}]
    lassign [probe $master m1 $left $mid 0 [expr {$mid + 0.01}]] source_left - source_right -
    lassign [probe $master m1 0 $mid $right [expr {$mid + 0.01}]] drain_left - drain_right -
    lassign [probe $master m1 -0.005 $diff_top 0.005 $top] - gate_bottom - gate_top
    return [dict create master $master left $left right $right bottom $bottom top $top \
        diff_bottom $diff_bottom source [list $source_left $source_right] \
        drain [list $drain_left $drain_right] gate [list $gate_bottom $gate_top]]
}

# common centroid order: half of each group mirrored about the middle, odd ones in the middle
proc centroid_order {counts} {
    set halves {}
    set middle {}
    dict for {group count} $counts {
        dict set halves $group [expr {$count / 2}]
        if {$count % 2} { lappend middle $group }
    }
    set total 0
    dict for {group half} $halves { incr total $half }
    set placed [dict map {group half} $halves { expr 0 }]
    set left {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set best_lag -1.0
        dict for {group half} $halves {
            if {$half == 0 || [dict get $placed $group] >= $half} continue
            set lag [expr {($slot + 0.5) * $half / double($total) - [dict get $placed $group]}]
            if {$lag > $best_lag} { set best $group; set best_lag $lag }
        }
        lappend left $best
        dict incr placed $best
    }
    return [concat $left $middle [lreverse $left]]
}

# tap ring in li over tap diffusion, cut free near the corners
proc tap_ring {kind x1 y1 x2 y2} {
    global rule
    set t $rule(tap)
    set e $rule(tap_end)
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li $a $b $c $d
    }
    rect $cont [expr {$x1 + $e}] $y1 [expr {$x2 - $e}] [expr {$y1 + $t}]
    rect $cont [expr {$x1 + $e}] [expr {$y2 - $t}] [expr {$x2 - $e}] $y2
    rect $cont $x1 [expr {$y1 + $e}] [expr {$x1 + $t}] [expr {$y2 - $e}]
    rect $cont [expr {$x2 - $t}] [expr {$y1 + $e}] $x2 [expr {$y2 - $e}]
}

# bundle tracks on metal2
proc track_y {net} {
    global tracks
    return [dict get $tracks $net]
}

proc stub_down {x_left x_right y_from net} {
    global rule
    set y [track_y $net]
    set x [expr {($x_left + $x_right) / 2.0}]
    rect m1 $x_left $y $x_right $y_from
    via1_at $x $y
}

# the stack leaves the pad on its far side from the diffusion
proc gate_drop {x y_pad_inner y_pad_outer net} {
    global rule via_step
    set pad [expr {$rule(via1) + 2 * $rule(via1_metal)}]
    set direction [expr {$y_pad_outer > $y_pad_inner ? 1 : -1}]
    set y_via1 [expr {$y_pad_outer + $direction * $pad / 2.0}]
    set y_via2 [expr {$y_via1 + $direction * $via_step}]
    rect m1 [expr {$x - $pad / 2.0}] $y_pad_inner [expr {$x + $pad / 2.0}] $y_via1
    via1_at $x $y_via1
    rect m2 [expr {$x - $pad / 2.0}] $y_via1 [expr {$x + $pad / 2.0}] $y_via2
    via2_at $x $y_via2
    set y [track_y $net]
    rect m3 [expr {$x - $rule(m3_width) / 2.0 - 0.02}] $y [expr {$x + $rule(m3_width) / 2.0 + 0.02}] $y_via2
    via2_at $x $y
    return $y_via2
}

# one transistor: place it, drop its terminals onto the bundle
# a mirrored device hangs below the bundle, y_diff then being its diffusion top
proc mos {geometry name x y_diff source_net drain_net gate_net {mirrored 0}} {
    lassign [dict get $geometry gate] a b
    if {$mirrored} {
        set origin_y [expr {$y_diff + [dict get $geometry diff_bottom]}]
        place [dict get $geometry master] $name $x $origin_y v
        set y_stub [expr {$y_diff - 0.1}]
        set pad_inner [expr {$origin_y - $a}]
        set pad_outer [expr {$origin_y - $b}]
    } else {
        set origin_y [expr {$y_diff - [dict get $geometry diff_bottom]}]
        place [dict get $geometry master] $name $x $origin_y
        set y_stub [expr {$y_diff + 0.1}]
        set pad_inner [expr {$origin_y + $a}]
        set pad_outer [expr {$origin_y + $b}]
    }
    lassign [dict get $geometry source] a b
    stub_down [expr {$x + $a}] [expr {$x + $b}] $y_stub $source_net
    lassign [dict get $geometry drain] a b
    stub_down [expr {$x + $a}] [expr {$x + $b}] $y_stub $drain_net
    return [gate_drop $x $pad_inner $pad_outer $gate_net]
}


proc width_of {geometry} {
    return [expr {[dict get $geometry right] - [dict get $geometry left]}]
}

# ring top clears the highest gate via stack of the devices inside
proc row_top {geometries y_diff} {
    set top 0
    foreach geometry $geometries {
        set device_top [expr {$y_diff - [dict get $geometry diff_bottom] + [lindex [dict get $geometry gate] 1] + 1.0}]
        set top [expr {max($top, $device_top)}]
    }
    return $top
}

# ring tied down from its lower left corner
proc ring_tie {x_ring y_ring net} {
    global rule
    set x [expr {$x_ring + $rule(tap) / 2.0}]
    set y [expr {$y_ring + $rule(tap) / 2.0}]
    mcon_at $x $y
    set pad [expr {$rule(mcon) + 2 * $rule(mcon_m1)}]
    stub_down [expr {$x - $pad / 2.0}] [expr {$x + $pad / 2.0}] $y $net
}

# a named inner net, readable by the benches after extraction
proc net_label {net x y layer} {
    box values [snap_um [expr {$x - 0.1}]] [snap_um [expr {$y - 0.1}]] [snap_um [expr {$x + 0.1}]] [snap_um [expr {$y + 0.1}]]
    label $net center $layer
}

proc port_label {net x y layer} {
    net_label $net $x $y $layer
    port make
}

# heads of interleaved resistor chains, as {slot top_net bottom_net}
# each chain enters on top and alternates sides, so its segments run in series; dummies sit on vss
proc snake_heads {order chain_start chain_end chain_count {join _}} {
    set heads {}
    dict for {chain -} $chain_start { dict set seen $chain 0 }
    set slot 0
    foreach chain $order {
        if {$chain eq "dummy"} {
            lappend heads [list $slot vss vss]
            incr slot
            continue
        }
        set k [dict get $seen $chain]
        set count [dict get $chain_count $chain]
        set entry [expr {$k == 0 ? [dict get $chain_start $chain] : "$chain$join$k"}]
        set exit [expr {$k == $count - 1 ? [dict get $chain_end $chain] : "$chain$join[expr {$k + 1}]"}]
        if {$k % 2 == 0} {
            lappend heads [list $slot $entry $exit]
        } else {
            lappend heads [list $slot $exit $entry]
        }
        dict incr seen $chain
        incr slot
    }
    return $heads
}

# pitch of a generated array of resistor segments, and where the first segment's head sits on metal1
proc segment_geometry {master count width} {
    global rule
    lassign [cell_bbox $master] left bottom right top
    set pitch [expr {($right - $left - $width) / ($count - 1)}]
    lassign [probe $master m1 $left [expr {$top - 1.0}] [expr {$left + $pitch - $rule(grid)}] $top] head_left - head_right -
    return [dict create left $left bottom $bottom right $right top $top pitch $pitch \
        head_offset [expr {$head_left - $left}] head_width [expr {$head_right - $head_left}]]
}

# metal1 stubs from every head to its side track, as {side net} -> the stubs' x
proc head_stubs {heads x_first pitch head_offset head_width top_y bottom_y side_tracks track_of} {
    set spans [dict create]
    foreach head $heads {
        lassign $head slot top_net bottom_net
        set x_left [expr {$x_first + $slot * $pitch + $head_offset}]
        set x_right [expr {$x_left + $head_width}]
        set x_mid [expr {($x_left + $x_right) / 2.0}]
        foreach side {top bottom} net [list $top_net $bottom_net] {
            set y [dict get $side_tracks $side [$track_of $net]]
            set y_head [expr {$side eq "top" ? $top_y - 0.3 : $bottom_y + 0.3}]
            rect m1 $x_left $y_head $x_right $y
            via1_at $x_mid $y
            dict lappend spans "$side $net" $x_mid
        }
    }
    return $spans
}

# batch set-up every script starts with
proc start_layout {cell} {
    units microns
    snap internal
    cellname create scratch
    load $cell
}

# write the cell and its gds into out_dir, then leave magic
proc finish_layout {cell out_dir} {
    load $cell
    select top cell
    cellname delete scratch
    file mkdir $out_dir
    cd $out_dir
    writeall force $cell
    gds write $cell.gds
    quit -noprompt
}
