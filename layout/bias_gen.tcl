# sizes, kept equal to ip/bias_gen.spice
set p_w 12.5
set p_l 20
set p_fingers 2
set pc_w 10
set pc_l 4
set pc_fingers 8
set nc_w 16
set nc_l 2
set nc_fingers 10
set n_w 16
set n_l 4
set n_fingers 2
set nb_w 1
set nb_l 16
set unit_w 20
set unit_l 8
set mng_w 8
set mng_l 1
set pv_w 5
set pv_l 20
set mv1_w 0.42
set mv1_l 16
set mv2_w 16
set mv2_l 1
set nh_w 0.42
set nh_l 4
set ps_w 1
set ps_l 1
set pk_w 2
set pk_l 0.5
set dpb_w 4
set dpb_l 0.5
set pulldown_w 1
set pulldown_l 0.5
set rt_segments 3
set rb_segments 7
set segment_w 0.35
set segment_l 50
set mim_w 10
set mim_l 10
set thin_dummy_w 2

set cell bias_gen
set out_dir build/layout

source layout/procs.tcl

# spacings of this block (um)
set over_first 0.5
set gate_first 0.3
set row_gap 0.6
set riser_gap 1.3
set tap_clear 0.3

# tracks run on metal2 over and between the rows, risers on metal3 join them
set tracks [dict create]
set track_net [dict create]
set landings [dict create]

proc new_track {key net y} {
    global tracks track_net
    if {[dict exists $tracks $key]} { error "track $key twice" }
    dict set tracks $key $y
    dict set track_net $key $net
}

proc land {key x} {
    global landings
    dict lappend landings $key $x
}

# tracks at a pitch from y_first in the order given, returning the last one's y
proc track_run {prefix nets y_first} {
    global track_pitch
    set y $y_first
    foreach net $nets {
        new_track $net:$prefix $net $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

# one finger placed with its diffusion edge on y_edge (bottom, or top when mirrored)
proc finger {geometry name x y_edge {mirrored 0}} {
    lassign [dict get $geometry gate] gate_a gate_b
    set diff_bottom [dict get $geometry diff_bottom]
    set master [dict get $geometry master]
    set height [dict get $geometry height]
    if {$mirrored} {
        set origin_y [expr {$y_edge + $diff_bottom}]
        place $master $name $x $origin_y v
        set diff [list [expr {$y_edge - $height}] $y_edge]
        set pad [list [expr {$origin_y - $gate_b}] [expr {$origin_y - $gate_a}]]
    } else {
        set origin_y [expr {$y_edge - $diff_bottom}]
        place $master $name $x $origin_y
        set diff [list $y_edge [expr {$y_edge + $height}]]
        set pad [list [expr {$origin_y + $gate_a}] [expr {$origin_y + $gate_b}]]
    }
    lassign [dict get $geometry source] a b
    set source [list [expr {$x + $a}] [expr {$x + $b}]]
    lassign [dict get $geometry drain] a b
    set drain [list [expr {$x + $a}] [expr {$x + $b}]]
    return [dict create x $x mirrored $mirrored diff $diff pad $pad source $source drain $drain]
}

# source or drain stripe onto a track, through a stub on the side away from the gate where needed
proc hook {device side key} {
    global rule tracks
    set y [dict get $tracks $key]
    lassign [dict get $device $side] x_left x_right
    lassign [dict get $device diff] low high
    set x [expr {($x_left + $x_right) / 2.0}]
    set half [expr {$rule(via1) / 2.0 + $rule(via1_metal)}]
    set mirrored [dict get $device mirrored]
    if {$y < $low + $half} {
        if {$mirrored} { error "$key out of reach of a $side stripe at x $x" }
        rect m1 $x_left $y $x_right [expr {$low + 0.1}]
    } elseif {$y > $high - $half} {
        if {!$mirrored} { error "$key out of reach of a $side stripe at x $x" }
        rect m1 $x_left [expr {$high - 0.1}] $x_right $y
    }
    via1_at $x $y
    land $key $x
}

proc hook_gate {device key} {
    global rule tracks
    set y [dict get $tracks $key]
    set x [dict get $device x]
    lassign [dict get $device pad] low high
    set half [expr {$rule(via1) / 2.0 + $rule(via1_metal)}]
    if {[dict get $device mirrored]} {
        if {$y > $low - $half} { error "gate track $key above a mirrored pad" }
        rect m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $high
    } else {
        if {$y < $high + $half} { error "gate track $key under a pad" }
        rect m1 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$y + $half}]
    }
    via1_at $x $y
    land $key $x
}

# metal1 over the stripe ends and the gate pad
proc cap {device sides} {
    lassign [dict get $device pad] pad_low pad_high
    lassign [dict get $device diff] low high
    set x [dict get $device x]
    set left $x
    set right $x
    foreach side $sides {
        lassign [dict get $device $side] a b
        set left [expr {min($left, $a)}]
        set right [expr {max($right, $b)}]
    }
    if {[dict get $device mirrored]} {
        rect m1 $left $pad_low $right [expr {$low + 0.4}]
    } else {
        rect m1 $left [expr {$high - 0.4}] $right $pad_high
    }
}

proc dummy {geometry name x y_edge key {mirrored 0}} {
    set device [finger $geometry $name $x $y_edge $mirrored]
    cap $device {source drain}
    hook $device source $key
    return $device
}

# every terminal of a finger: source, drain, gate
proc mos_on {geometry name x y_edge source drain gate {mirrored 0}} {
    set device [finger $geometry $name $x $y_edge $mirrored]
    hook $device source $source
    hook $device drain $drain
    if {$gate eq "drain"} {
        cap $device drain
    } else {
        hook_gate $device $gate
    }
    return $device
}

proc geometry_of {generator w l} {
    set geometry [mos_geometry $generator $w $l]
    dict set geometry height $w
    return $geometry
}

proc pitch_of {geometry} {
    global device_gap
    return [expr {[width_of $geometry] + $device_gap}]
}

proc box_top {geometries y_edge} {
    set top -1e9
    foreach geometry $geometries {
        set top [expr {max($top, $y_edge - [dict get $geometry diff_bottom] + [dict get $geometry top])}]
    }
    return $top
}

# a tap line across a block, joined to its ring at one or both ends
proc tap_line {kind x1 x2 y} {
    global rule
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y $x2 [expr {$y + $rule(tap)}]
    rect li $x1 $y $x2 [expr {$y + $rule(tap)}]
    rect $cont [expr {$x1 + $rule(tap_end)}] $y [expr {$x2 - $rule(tap_end)}] [expr {$y + $rule(tap)}]
}

proc pad_top {geometries y_edge} {
    set top -1e9
    foreach geometry $geometries {
        set top [expr {max($top, $y_edge - [dict get $geometry diff_bottom] + [lindex [dict get $geometry gate] 1])}]
    }
    return $top
}

proc abba_order {a b count} {
    set order {}
    for {set k 0} {$k < $count / 2} {incr k} { lappend order $a $b $b $a }
    return $order
}

# centres of a run of fingers from x_left
proc run_centres {geometry x_left count} {
    set pitch [pitch_of $geometry]
    set x [expr {$x_left - [dict get $geometry left]}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres $x
        set x [expr {$x + $pitch}]
    }
    return $centres
}

proc right_of {geometry x} {
    return [expr {$x + [dict get $geometry right]}]
}


# devices
start_layout $cell

set pfet sky130::sky130_fd_pr__pfet_01v8
set pfet_lvt sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet sky130::sky130_fd_pr__nfet_01v8
set nfet_lvt sky130::sky130_fd_pr__nfet_01v8_lvt

set mirror_finger [geometry_of $pfet_lvt $p_w $p_l]
set cascode_finger [geometry_of $pfet_lvt $pc_w $pc_l]
set unit [geometry_of $pfet_lvt $unit_w $unit_l]
set pv [geometry_of $pfet_lvt $pv_w $pv_l]
set ps [geometry_of $pfet $ps_w $ps_l]
set pk [geometry_of $pfet $pk_w $pk_l]
set dpb [geometry_of $pfet $dpb_w $dpb_l]
set pair_finger [geometry_of $nfet $n_w $n_l]
set thin_dummy [geometry_of $nfet $thin_dummy_w $n_l]
set nc_finger [geometry_of $nfet_lvt $nc_w $nc_l]
set nb [geometry_of $nfet $nb_w $nb_l]
set mng [geometry_of $nfet_lvt $mng_w $mng_l]
set mv1 [geometry_of $nfet $mv1_w $mv1_l]
set mv2 [geometry_of $nfet_lvt $mv2_w $mv2_l]
set nh [geometry_of $nfet $nh_w $nh_l]
set pulldown [geometry_of $nfet $pulldown_w $pulldown_l]

set segment_device sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $segment_w]]
set segment_count [expr {$rt_segments + $rb_segments + 2}]
set string_master [make_device $segment_device w $segment_w l $segment_l nx $segment_count guard 0]
set mim_master [make_device sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l nx 1 ny 1]

set string_geometry [segment_geometry $string_master $segment_count $segment_w]
lassign [dict values [dict filter $string_geometry key left bottom right top]] string_left string_bottom string_right string_top
set segment_pitch [dict get $string_geometry pitch]
set head_offset [dict get $string_geometry head_offset]
set head_width [dict get $string_geometry head_width]

lassign [cell_bbox $mim_master] mim_left mim_bottom mim_right mim_top
lassign [probe $mim_master m4 [expr {$mim_right - 1.0}] -0.005 $mim_right 0.005] plate_tap_left - - -

load $cell

# nmos block, left to right: resistor string, riser channel, pair array, cascodes
set nmos_ring_left 0.0
set string_x [expr {$nmos_ring_left + $rule(tap) + $resistor_margin}]
set string_origin_x [expr {$string_x - $string_left}]
set string_right_x [expr {$string_origin_x + $string_right}]
set channel_x [dict create]
set index 0
foreach net {tap src vss} {
    dict set channel_x $net [expr {$string_right_x + 0.6 + $index * $riser_pitch}]
    incr index
}
set array_left [expr {[dict get $channel_x vss] + $riser_gap}]
set array_columns [expr {3 * $n_fingers + 2}]
set column_x [run_centres $pair_finger $array_left $array_columns]
set array_right [right_of $pair_finger [lindex $column_x end]]
set cascode_left [expr {$array_right + $clearance}]
set cascode_x [run_centres $nc_finger $cascode_left $nc_fingers]

# pair array rows, bottom up, with a thin dummy row under and over them
set nmos_ring_bottom 0.0
set y [expr {$nmos_ring_bottom + $rule(tap) + $clearance + 0.4}]
new_track vss:thin_low vss [expr {$y + $thin_dummy_w / 2.0}]
set column 0
foreach x $column_x {
    dummy $thin_dummy thin_low_[incr column] $x $y vss:thin_low
}
set y [expr {[pad_top [list $thin_dummy] $y] + $row_gap}]

# 3 x 3 units of n_fingers each, n1 in the centre, a dummy column at each end
set row_nets {
    {vss src d2 d1 ng pm}
    {vss src d2 tap d1 ng pm}
    {vss src d2 x pb mv}
}
set row_gates {{ng} {ng} {ng vb}}
set unit_letters {A B C D E F G H}
set n2_count 0
set nmos_tap_lines {}
set cascode_rows {{nc1 nc2} {nc2 nc1}}
for {set row 0} {$row < 3} {incr row} {
    track_run r$row [lindex $row_nets $row] [expr {$y + $over_first}]
    set geometries [list $pair_finger $nc_finger $mng $mv2]
    set gate_y [expr {[pad_top $geometries $y] + $gate_first}]
    set gate_top [track_run g$row [lindex $row_gates $row] $gate_y]

    for {set column 0} {$column < $array_columns} {incr column} {
        set x [lindex $column_x $column]
        if {$column == 0 || $column == $array_columns - 1} {
            dummy $pair_finger pair_dummy_${row}_$column $x $y vss:r$row
            continue
        }
        set unit_index [expr {($column - 1) / $n_fingers}]
        set finger_index [expr {($column - 1) % $n_fingers + 1}]
        if {$row == 1 && $unit_index == 1} {
            mos_on $pair_finger XN1_$finger_index $x $y tap:r$row d1:r$row ng:g$row
        } else {
            set letter [lindex $unit_letters [expr {$n2_count / $n_fingers}]]
            mos_on $pair_finger XN2${letter}_$finger_index $x $y src:r$row d2:r$row ng:g$row
            incr n2_count
        }
    }

    # cascodes: two rows of both devices side by side, crossed between the rows
    if {$row < 2} {
        set half [expr {$nc_fingers / 2}]
        set order [concat [lrepeat $half [lindex $cascode_rows $row 0]] [lrepeat $half [lindex $cascode_rows $row 1]]]
        foreach x $cascode_x device $order {
            if {$device eq "nc1"} {
                mos_on $nc_finger XNC1_[incr nc1_count] $x $y d1:r$row ng:r$row ng:g$row
            } else {
                mos_on $nc_finger XNC2_[incr nc2_count] $x $y d2:r$row pm:r$row ng:g$row
            }
        }
    } else {
        set x [expr {$cascode_left - [dict get $mv2 left]}]
        mos_on $mv2 XMV2 $x $y vss:r$row mv:r$row drain
        set x [expr {[right_of $mv2 $x] + $device_gap - [dict get $mng left]}]
        mos_on $mng XMNG $x $y x:r$row pb:r$row vb:g$row
        set mng_right [right_of $mng $x]
    }
    # rows 16 um tall need a substrate tap between them to stay within 15 um of one
    set line_y [expr {[box_top $geometries $y] + $tap_clear}]
    lappend nmos_tap_lines $line_y
    set y [expr {max($gate_top + $track_width / 2.0 + $row_gap, $line_y + $rule(tap) + $tap_clear + 0.13)}]
}

# thin dummy row over the array
new_track vss:thin_high vss [expr {$y + $thin_dummy_w / 2.0}]
set column 0
foreach x $column_x {
    dummy $thin_dummy thin_high_[incr column] $x $y vss:thin_high
}
set y [expr {[pad_top [list $thin_dummy] $y] + $row_gap + $track_width / 2.0}]

# small nmos strip: sources and drains down to a bundle, gates up
set strip_bottom [expr {$y - $track_width / 2.0}]
set top [track_run strip {vss x mv vb hold ng} $y]
set strip_y [expr {$top + 0.6}]
set strip_geometries [list $nb $mv1 $nh $pulldown]
set gate_top [track_run strip_gate {ng pd} [expr {[pad_top $strip_geometries $strip_y] + $gate_first}]]
set x $array_left
set strip {}
foreach {geometry name source drain gate} [list \
    $nb XNB1 vss x ng \
    $nb XNB2 vss x ng \
    $mv1 XMV1 mv vb drain \
    $nh XNH2 vss - drain \
    $nh XNH1 - hold drain \
    $pulldown XDNG vss ng pd \
    $pulldown XDH vss hold pd] {
    set x [expr {$x - [dict get $geometry left]}]
    set device [finger $geometry $name $x $strip_y]
    foreach side {source drain} net [list $source $drain] {
        if {$net ne "-"} { hook $device $side $net:strip }
    }
    if {$gate eq "drain"} { cap $device drain } else { hook_gate $device $gate:strip_gate }
    dict set strip $name $device
    set x [expr {[right_of $geometry $x] + $device_gap}]
}
set strip_right [expr {$x - $device_gap}]

# mid joins the two hold diodes on metal1
lassign [dict get $strip XNH2 drain] mid_left -
lassign [dict get $strip XNH1 source] - mid_right
lassign [dict get $strip XNH1 diff] mid_low mid_high
rect m1 $mid_left $mid_low $mid_right $mid_high
set mid_x [expr {($mid_left + $mid_right) / 2.0}]
set mid_y [expr {($mid_low + $mid_high) / 2.0}]

set nmos_ring_top [expr {$gate_top + $track_width / 2.0 + $clearance}]

# hold capacitor over the strip, just left of the risers, its bottom plate tap turned to the left
set mim_origin_x [expr {$cascode_left - 0.3 + $mim_left}]
set mim_origin_y [expr {($strip_bottom + $nmos_ring_top) / 2.0}]
place $mim_master hold_cap $mim_origin_x $mim_origin_y h
set mim_box [list [expr {$mim_origin_x - $mim_right}] [expr {$mim_origin_y + $mim_bottom}] \
    [expr {$mim_origin_x - $mim_left}] [expr {$mim_origin_y + $mim_top}]]

# resistor string: the two chains interleaved, a dummy segment at each end
# its side tracks lie above and below every row track that reaches the channel
set channel_tracks {src:r0 src:r1 src:r2 tap:r1 vss:r1}
set channel_low 1e9
set channel_high -1e9
foreach key $channel_tracks {
    set channel_low [expr {min($channel_low, [dict get $tracks $key])}]
    set channel_high [expr {max($channel_high, [dict get $tracks $key])}]
}
set side_names [dict create top {rt rb src tap vss} bottom {rt rb tap vss}]
set string_bottom_y [expr {$nmos_ring_bottom + $rule(tap) + $clearance + $track_width / 2.0 \
    + [llength [dict get $side_names bottom]] * $track_pitch + $clearance}]
set string_origin_y [expr {$string_bottom_y - $string_bottom}]
set string_top_y [expr {$string_origin_y + $string_top}]
if {$string_bottom_y > $channel_low - 0.5 || $string_top_y < $channel_high + 0.5} {
    error "resistor string does not cover the channel tracks"
}
place $string_master resistor_string $string_origin_x $string_origin_y

set chain_start [dict create rt src rb tap]
set chain_end [dict create rt tap rb vss]
set chain_count [dict create rt $rt_segments rb $rb_segments]
set segment_nets [concat dummy [centroid_order $chain_count] dummy]
set heads [snake_heads $segment_nets $chain_start $chain_end $chain_count ""]

# inner nodes of a chain share one side track, their jumpers never overlap
proc string_track {net} {
    if {[regexp {^(rt|rb)[0-9]+$} $net - chain]} { return $chain }
    return $net
}

set side_y [dict create]
dict for {side names} $side_names {
    set index 0
    foreach name $names {
        if {$side eq "top"} {
            dict set side_y $side $name [expr {$string_top_y + $clearance + $index * $track_pitch}]
        } else {
            dict set side_y $side $name [expr {$string_bottom_y - $clearance - $index * $track_pitch}]
        }
        incr index
    }
}
set spans [head_stubs $heads $string_x $segment_pitch $head_offset $head_width \
    $string_top_y $string_bottom_y $side_y string_track]

# jumpers, and the string's outer nodes on their own tracks out to the channel
dict for {key xs} $spans {
    lassign $key side net
    if {[dict exists $channel_x $net]} {
        new_track $net:string_$side $net [dict get $side_y $side $net]
        foreach x $xs { land $net:string_$side $x }
    } else {
        set y [dict get $side_y $side [string_track $net]]
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - $track_width / 2.0}] [expr {[lindex $xs end] + 0.16}] [expr {$y + $track_width / 2.0}]
    }
}

# pmos block in one well: the units' row, the cascodes, the mirror hung over them
set nwell_bottom [expr {$nmos_ring_top + 1.0}]
set pmos_ring_bottom [expr {$nwell_bottom + $rule(tap_nwell)}]
set pmos_ring_left $nmos_ring_left
set y [expr {$pmos_ring_bottom + $rule(tap) + $clearance + $track_width / 2.0}]
# the kick's devices reach a bundle under the row
set y [track_run low {ng kick} $y]
set units_y [expr {$y + $track_width / 2.0 + $clearance}]
track_run units {vdd pb hold vb x} [expr {$units_y + $over_first}]
set unit_row [list $unit $pv $ps $pk $dpb]
set gate_top [track_run units_gate {pb pm hold pd pd_b} [expr {[pad_top $unit_row $units_y] + $gate_first}]]

# xpv, the pb units over mng, then the kick's devices beside xpc and the hold riser
set cascode_row_left [expr {$pmos_ring_left + $rule(tap) + $clearance}]
set cascode_centres [run_centres $cascode_finger $cascode_row_left [expr {2 * $pc_fingers}]]
set pmos_right [right_of $cascode_finger [lindex $cascode_centres end]]

set x $cascode_row_left
foreach {geometry name source drain gate} [list \
    $pv XPV vdd vb pm \
    $unit XPB1 vdd x pb \
    $unit XPB2 vdd x pb \
    $unit XPU vdd pb pb \
    $unit XPB3 vdd x pb \
    $unit XPC vdd hold pb \
    $ps XPS kick:low ng:low hold \
    $pk XPK vdd kick:low pd \
    $dpb XDPB vdd pb pd_b] {
    set x [expr {$x - [dict get $geometry left]}]
    set device [finger $geometry $name $x $units_y]
    set source [expr {[string match *:* $source] ? $source : "$source:units"}]
    set drain [expr {[string match *:* $drain] ? $drain : "$drain:units"}]
    hook $device source $source
    hook $device drain $drain
    hook_gate $device $gate:units_gate
    set x [expr {[right_of $geometry $x] + $device_gap}]
}
if {$x - $device_gap > $pmos_right} { error "the units' row is wider than the cascodes" }

# cascodes interdigitated, over a well tap line that keeps every pmos within 15 um of a tap
set well_line_y [expr {$gate_top + $track_width / 2.0 + $tap_clear}]
set y [expr {$well_line_y + $rule(tap) + $tap_clear + 0.31}]
track_run cascode {p1 p2 pm ng} [expr {$y + $over_first}]
set pm_y [expr {[pad_top [list $cascode_finger] $y] + $gate_first}]
new_track pm:mirror_gate pm $pm_y
set count [dict create pc1 0 pc2 0]
foreach x $cascode_centres device [abba_order pc1 pc2 $pc_fingers] {
    set index [dict incr count $device]
    if {$device eq "pc1"} {
        mos_on $cascode_finger XPC1_$index $x $y p1:cascode pm:cascode pm:mirror_gate
    } else {
        mos_on $cascode_finger XPC2_$index $x $y p2:cascode ng:cascode pm:mirror_gate
    }
}

# mirror fingers mirrored over the shared pm track
lassign [dict get $mirror_finger gate] - gate_b
set mirror_top [expr {$pm_y + $gate_first + $gate_b - [dict get $mirror_finger diff_bottom]}]
set mirror_bottom [expr {$mirror_top - $p_w}]
track_run mirror {vdd p1 p2} [expr {$mirror_bottom + $over_first}]
set mirror_centres [run_centres $mirror_finger $cascode_row_left [expr {2 * $p_fingers}]]
set count [dict create p1 0 p2 0]
foreach x $mirror_centres device [abba_order p1 p2 $p_fingers] {
    set index [dict incr count $device]
    mos_on $mirror_finger X[string toupper $device]_$index $x $mirror_top vdd:mirror $device:mirror pm:mirror_gate 1
}
set pmos_right [expr {max($pmos_right, [right_of $mirror_finger [lindex $mirror_centres end]])}]
set pmos_ring_top [expr {$mirror_top + [dict get $mirror_finger diff_bottom] - [dict get $mirror_finger bottom] + $clearance}]

# rings
set nmos_ring_right [expr {max(max([right_of $nc_finger [lindex $cascode_x end]], $mng_right), \
    max($strip_right, [lindex $mim_box 2])) + $clearance + $rule(tap)}]
tap_ring p $nmos_ring_left $nmos_ring_bottom $nmos_ring_right $nmos_ring_top
set pmos_ring_right [expr {$pmos_right + $clearance + $rule(tap)}]
tap_ring n $pmos_ring_left $pmos_ring_bottom $pmos_ring_right $pmos_ring_top
tap_line n $pmos_ring_left $pmos_ring_right $well_line_y
foreach line_y $nmos_tap_lines {
    tap_line p [expr {$array_left - $clearance}] $nmos_ring_right $line_y
}
rect nwell [expr {$pmos_ring_left - $rule(tap_nwell)}] [expr {$pmos_ring_bottom - $rule(tap_nwell)}] \
    [expr {$pmos_ring_right + $rule(tap_nwell)}] [expr {$pmos_ring_top + $rule(tap_nwell)}]

# risers: net, x, the tracks they join
set array_vss_x [expr {$array_left + 1.3}]
set edge_x [expr {$pmos_ring_left + $rule(tap) / 2.0}]
set riser_list [list \
    vdd $edge_x {vdd:mirror vdd:units} \
    p1 [expr {$edge_x + 1.5}] {p1:mirror p1:cascode} \
    p2 [expr {$edge_x + 1.5 + $riser_pitch}] {p2:mirror p2:cascode} \
    tap [dict get $channel_x tap] {tap:string_top tap:string_bottom tap:r1} \
    src [dict get $channel_x src] {src:string_top src:r0 src:r1 src:r2} \
    vss [dict get $channel_x vss] {vss:string_top vss:string_bottom vss:r1} \
    vss $array_vss_x {vss:thin_low vss:r0 vss:r1 vss:r2 vss:thin_high vss:strip}]
set index 0
foreach {net keys} {
    d1 {d1:r0 d1:r1}
    d2 {d2:r0 d2:r1 d2:r2}
    ng {ng:cascode ng:low ng:strip ng:strip_gate ng:g0 ng:g1 ng:g2 ng:r0 ng:r1}
    pm {pm:mirror_gate pm:cascode pm:units_gate pm:r0 pm:r1}
    pb {pb:units_gate pb:units pb:r2}
    x {x:units x:strip x:r2}
    vb {vb:units vb:strip vb:g2}
    mv {mv:strip mv:r2}
    hold {hold:units_gate hold:units hold:strip}
    pd {pd:units_gate pd:strip_gate}
} {
    lappend riser_list $net [expr {$cascode_left + 0.6 + $index * $riser_pitch}] $keys
    incr index
}

# ring ties and the hold capacitor's plates
set riser_ends [dict create]
set tie_y [dict get $tracks vdd:units]
mcon_at $edge_x $tie_y
via1_at $edge_x $tie_y
set vss_x [dict get $channel_x vss]
set tie_y [expr {$nmos_ring_bottom + $rule(tap) / 2.0}]
mcon_at $vss_x $tie_y
via1_at $vss_x $tie_y
via2_at $vss_x $tie_y
dict lappend riser_ends $vss_x $tie_y

foreach {net x keys} $riser_list { if {$net eq "hold"} { set hold_x $x } }
set strap [expr {$strap_width / 2.0}]
set plate_y [expr {$mim_origin_y + 2.0}]
rect m4 $mim_origin_x [expr {$plate_y - $strap}] [expr {$hold_x + 0.2}] [expr {$plate_y + $strap}]
via3_at $hold_x $plate_y
dict lappend riser_ends $hold_x $plate_y
set plate_y [expr {$mim_origin_y - 2.0}]
rect m4 [expr {$array_vss_x - 0.2}] [expr {$plate_y - $strap}] [expr {$mim_origin_x - $plate_tap_left}] [expr {$plate_y + $strap}]
via3_at $array_vss_x $plate_y
dict lappend riser_ends $array_vss_x $plate_y

set riser_spans {}
foreach {net x keys} $riser_list {
    set ys [expr {[dict exists $riser_ends $x] ? [dict get $riser_ends $x] : {}}]
    foreach key $keys {
        if {[dict get $track_net $key] ne $net} { error "riser $net on $key" }
        set y [dict get $tracks $key]
        via2_at $x $y
        land $key $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    rect m3 [expr {$x - $riser_width / 2.0}] $low [expr {$x + $riser_width / 2.0}] $high
    lappend riser_spans [list $net $x $low $high]
}

# tracks, each as long as what lands on it
set track_spans {}
dict for {key y} $tracks {
    if {![dict exists $landings $key]} { error "nothing lands on $key" }
    set xs [lsort -real [dict get $landings $key]]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    rect m2 $left [expr {$y - $track_width / 2.0}] $right [expr {$y + $track_width / 2.0}]
    lappend track_spans [list $key [dict get $track_net $key] $y $left $right]
}

# no two nets share metal2 or metal3
foreach a $track_spans {
    foreach b $track_spans {
        lassign $a key_a net_a y_a left_a right_a
        lassign $b key_b net_b y_b left_b right_b
        if {$net_a eq $net_b} continue
        if {abs($y_a - $y_b) < $track_width + 0.14 && $left_a < $right_b + 0.14 && $left_b < $right_a + 0.14} {
            error "tracks $key_a and $key_b collide"
        }
    }
}
lassign $mim_box mim_box_left mim_box_bottom mim_box_right mim_box_top
foreach a $riser_spans {
    lassign $a net_a x_a low_a high_a
    foreach b $riser_spans {
        lassign $b net_b x_b low_b high_b
        if {$x_a == $x_b} continue
        if {abs($x_a - $x_b) < $riser_width + 0.3 && $low_a < $high_b + 0.3 && $low_b < $high_a + 0.3} {
            error "risers $net_a and $net_b collide"
        }
    }
    if {$x_a > $mim_box_left - 0.6 && $x_a < $mim_box_right + 0.6 && $low_a < $mim_box_top && $high_a > $mim_box_bottom} {
        error "riser $net_a under the hold capacitor"
    }
}

# ports, and the inner nets that benches read
foreach a $riser_spans {
    lassign $a net x low high
    if {$net in {vdd vss pb pd} && ![info exists labelled($net)]} {
        port_label $net $x [expr {($low + $high) / 2.0}] metal3
        set labelled($net) 1
    }
}
set x [expr {[lindex [lsort -real [dict get $landings pd_b:units_gate]] 0]}]
port_label pd_b $x [dict get $tracks pd_b:units_gate] metal2
foreach {net key} {pm pm:cascode d2 d2:r1 p2 p2:cascode ng ng:g1 x x:strip vb vb:strip hold hold:strip
                   kick kick:low tap tap:r1 src src:r1 mv mv:strip d1 d1:r1 p1 p1:cascode} {
    set x [lindex [lsort -real [dict get $landings $key]] 0]
    net_label $net $x [dict get $tracks $key] metal2
}
net_label mid $mid_x $mid_y metal1

finish_layout $cell $out_dir
