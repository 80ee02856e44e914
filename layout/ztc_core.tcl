# sizes, kept equal to ip/ztc_core.spice
set nbranch_units 4
set base_units 10
set trim_legs {1 2 4 8}
set trim_w 20
set unit_w 20
set unit_l 8
set unit_split 1
set mn_w 0.42
set mn_l 8
set mp_w 1.8
set mp_l 1
set switch_w 4
set switch_l 0.5
set pass_w 0.42
set pass_l 0.5
set park_w 0.42
set park_l 0.5
set rn_segments 51
set rp_segments 47
set rg_segments 22
set segment_w 0.35
set segment_l 100
set mim_units 3
set mim_w 28
set mim_l 28

set cell ztc_core
set out_dir build/layout

source layout/procs.tcl

# one array leg, a lower row leg mirrored onto its own tracks
proc leg {geometry name x row source drain gate} {
    global y_diff lower_diff
    if {$row eq "upper"} {
        mos $geometry $name $x $y_diff $source $drain $gate
    } else {
        mos $geometry $name $x $lower_diff lower_$source lower_$drain lower_$gate 1
    }
}

# devices
start_layout $cell

# the models bin w=5 and w=10 apart, so every leg is drawn as the schematic draws it
set pmos_unit [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt [expr {double($unit_w) / $unit_split}] $unit_l]
set pmos_trim [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt $trim_w $unit_l]
set pmos_switch [mos_geometry sky130::sky130_fd_pr__pfet_01v8 $pass_w $pass_l]
set pmos_park [mos_geometry sky130::sky130_fd_pr__pfet_01v8 $park_w $park_l]
set nmos_switch [mos_geometry sky130::sky130_fd_pr__nfet_01v8 $switch_w $switch_l]
set nmos_diode [mos_geometry sky130::sky130_fd_pr__nfet_01v8 $mn_w $mn_l]
set pmos_diode [mos_geometry sky130::sky130_fd_pr__pfet_01v8 $mp_w $mp_l]

set segment_device sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $segment_w]]
set dummy_segments 1
set segment_count [expr {$rn_segments + $rp_segments + $rg_segments + 2 * $dummy_segments}]
set divider_master [make_device $segment_device w $segment_w l $segment_l nx $segment_count guard 0]
set mim_master [make_device sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l nx 1 ny 1]

set divider_geometry [segment_geometry $divider_master $segment_count $segment_w]
lassign [dict values [dict filter $divider_geometry key left bottom right top]] div_left div_bottom div_right div_top
set segment_pitch [dict get $divider_geometry pitch]
set head_offset [dict get $divider_geometry head_offset]
set head_width [dict get $divider_geometry head_width]

lassign [cell_bbox $mim_master] mim_left mim_bottom mim_right mim_top
set mim_pitch [expr {$mim_top - $mim_bottom + $mim_gap}]
lassign [probe $mim_master m4 [expr {$mim_right - 1.0}] -0.005 $mim_right 0.005] bottom_tap_left - - -

load $cell

# bundle nets, top to bottom, then copies for the lower leg row
set bits [llength $trim_legs]
set leg_nets {vdd pb}
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} { lappend leg_nets gate$bit }
lappend leg_nets vn vp
set nets $leg_nets
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} { lappend nets trim_on$bit trim_off$bit }
lappend nets vc vss
set track_nets $nets
foreach net [lreverse $leg_nets] { lappend track_nets lower_$net }
set ports {vdd vss pb vn vp vc}
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} { lappend ports trim_on$bit trim_off$bit }

set bundle_top 0.0
set tracks {}
set index 0
foreach net $track_nets {
    dict set tracks $net [expr {$bundle_top - ($index + 0.5) * $track_pitch}]
    incr index
}
set bundle_bottom [expr {$bundle_top - $index * $track_pitch}]

# top row: nmos group, pmos diode, pmos array with its switches
set ring_bottom [expr {$bundle_top + $clearance}]
set y_diff [expr {$ring_bottom + $rule(tap) + $clearance + 0.4}]
set x 1.0

# nmos group
set nmos_ring_left $x
set x [expr {$x + $rule(tap) + $clearance}]
set nmos_top [row_top [list $nmos_switch $nmos_diode] $y_diff]
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$x + [width_of $nmos_switch] / 2.0}]
    mos $nmos_switch msn$bit $x $y_diff pb gate$bit trim_on$bit
    set x [expr {$x + [width_of $nmos_switch] / 2.0 + $device_gap}]
}
set x [expr {$x + [width_of $nmos_diode] / 2.0}]
mos $nmos_diode mn $x $y_diff vss vn vn
set x [expr {$x + [width_of $nmos_diode] / 2.0 + $clearance}]
set nmos_ring_right [expr {$x + $rule(tap)}]
tap_ring p $nmos_ring_left $ring_bottom $nmos_ring_right $nmos_top
ring_tie $nmos_ring_left $ring_bottom vss

# pmos diode in its own well on vp
set x [expr {$nmos_ring_right + 1.0 + $rule(tap_nwell)}]
set mp_ring_left $x
set x [expr {$x + $rule(tap) + $clearance}]
set x [expr {$x + [width_of $pmos_diode] / 2.0}]
mos $pmos_diode mp $x $y_diff vp vss vss
set x [expr {$x + [width_of $pmos_diode] / 2.0 + $clearance}]
set mp_ring_right [expr {$x + $rule(tap)}]
set mp_top [row_top [list $pmos_diode] $y_diff]
tap_ring n $mp_ring_left $ring_bottom $mp_ring_right $mp_top
ring_tie $mp_ring_left $ring_bottom vp
rect nwell [expr {$mp_ring_left - $rule(tap_nwell)}] [expr {$ring_bottom - $rule(tap_nwell)}] \
    [expr {$mp_ring_right + $rule(tap_nwell)}] [expr {$mp_top + $rule(tap_nwell)}]

# pmos array: two rows of legs, each mirrored about one centre, a dummy at each end
# every row keeps an even share of a group, and an odd half gives a pair to the lower row
set x [expr {$mp_ring_right + 2 * $rule(tap_nwell) + $rule(nwell_space)}]
set array_ring_left $x
set x [expr {$x + $rule(tap) + $clearance}]
set groups [dict create nbranch [expr {$unit_split * $nbranch_units}] base [expr {$unit_split * $base_units}]]
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    dict set groups trim$bit [lindex $trim_legs $bit]
}
set row_groups [dict create upper {} lower {}]
dict for {group count} $groups {
    set half [expr {$count / 2}]
    set upper [expr {$half - $half % 2 + $count % 2}]
    dict set row_groups upper $group $upper
    dict set row_groups lower $group [expr {$count - $upper}]
}
set upper_order [concat dummy [centroid_order [dict get $row_groups upper]] dummy]
set lower_order [concat dummy [centroid_order [dict get $row_groups lower]] dummy]
set unit_pitch [expr {max([width_of $pmos_unit], [width_of $pmos_trim])}]
set legs_centre [expr {$x + [llength $upper_order] * $unit_pitch / 2.0}]

# lower row hangs mirrored under the bundle, its gate stacks reaching as far down as the upper ones reach up
set lower_ring_top [expr {$bundle_bottom - $clearance}]
set lower_diff [expr {$lower_ring_top - $rule(tap) - $clearance - 0.4}]
set lower_ring_bottom [expr {$lower_diff - [row_top [list $pmos_unit $pmos_trim] 0]}]

set leg 0
set upper_centres {}
foreach row {upper lower} order [list $upper_order $lower_order] {
    set x [expr {$legs_centre - [llength $order] * $unit_pitch / 2.0}]
    dict set row_left $row $x
    foreach group $order {
        set x [expr {$x + $unit_pitch / 2.0}]
        if {$row eq "upper"} { lappend upper_centres $x }
        switch -glob $group {
            dummy   { leg $pmos_unit dummy$leg $x $row vdd vdd vdd }
            nbranch { leg $pmos_unit leg$leg $x $row vdd vn pb }
            base    { leg $pmos_unit leg$leg $x $row vdd vp pb }
            trim*   { leg $pmos_trim leg$leg $x $row vdd vp gate[string range $group 4 end] }
        }
        set x [expr {$x + $unit_pitch / 2.0}]
        incr leg
    }
    dict set row_right $row $x
}
set x [dict get $row_right upper]

# trim gate switches
set x [expr {$x + $clearance}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$x + [width_of $pmos_switch] / 2.0}]
    mos $pmos_switch msp$bit $x $y_diff pb gate$bit trim_off$bit
    set x [expr {$x + [width_of $pmos_switch] / 2.0 + $device_gap}]
    set x [expr {$x + [width_of $pmos_park] / 2.0}]
    mos $pmos_park msu$bit $x $y_diff vdd gate$bit trim_on$bit
    set x [expr {$x + [width_of $pmos_park] / 2.0 + $device_gap}]
}
set x [expr {$x + $clearance}]
set array_ring_right [expr {$x + $rule(tap)}]
set array_top [row_top [list $pmos_unit $pmos_trim $pmos_switch $pmos_park] $y_diff]
tap_ring n $array_ring_left $ring_bottom $array_ring_right $array_top
ring_tie $array_ring_left $ring_bottom vdd
rect nwell [expr {$array_ring_left - $rule(tap_nwell)}] [expr {$ring_bottom - $rule(tap_nwell)}] \
    [expr {$array_ring_right + $rule(tap_nwell)}] [expr {$array_top + $rule(tap_nwell)}]

# lower leg row ring
set lower_ring_left [expr {[dict get $row_left lower] - $clearance - $rule(tap)}]
set lower_ring_right [expr {[dict get $row_right lower] + $clearance + $rule(tap)}]
tap_ring n $lower_ring_left $lower_ring_bottom $lower_ring_right $lower_ring_top
ring_tie $lower_ring_left [expr {$lower_ring_top - $rule(tap)}] lower_vdd
rect nwell [expr {$lower_ring_left - $rule(tap_nwell)}] [expr {$lower_ring_bottom - $rule(tap_nwell)}] \
    [expr {$lower_ring_right + $rule(tap_nwell)}] [expr {$lower_ring_top + $rule(tap_nwell)}]

# lower tracks joined to the upper ones
# a quarter pitch off the upper leg centres clears the gate stacks of both rows
set index 0
foreach net $leg_nets {
    set x [expr {[lindex $upper_centres $index] + $unit_pitch / 4.0}]
    set y_upper [track_y $net]
    set y_lower [track_y lower_$net]
    via2_at $x $y_upper
    via2_at $x $y_lower
    rect m3 [expr {$x - $riser_width / 2.0}] $y_lower [expr {$x + $riser_width / 2.0}] $y_upper
    incr index
}

# divider: three chains interdigitated, a dummy segment at each end
set chain_start [dict create rn vn rp vp rg vc]
set chain_end [dict create rn vc rp vc rg vss]
set dummies [lrepeat $dummy_segments dummy]
set segment_nets [concat $dummies [centroid_order [dict create rn $rn_segments rp $rp_segments rg $rg_segments]] $dummies]

set total_of [dict create rn $rn_segments rp $rp_segments rg $rg_segments]
set heads [snake_heads $segment_nets $chain_start $chain_end $total_of]

# inner nodes of a chain share one track a side, their jumpers never overlap
proc divider_track {net} {
    if {[string match r?_* $net]} { return [lindex [split $net _] 0] }
    return $net
}

# lower block, left to right: risers, mim column, divider
# vn and vp rise only to their lower copies, because the nmos gate stacks above reach down to the trim tracks
set risers {vss vc vn vp}
set index 0
foreach net $risers {
    set landing [expr {[dict exists $tracks lower_$net] ? "lower_$net" : $net}]
    dict set riser_landing $net $landing
    dict set riser_x $net [expr {$nmos_ring_left + 0.5 + $index * $riser_pitch}]
    dict set riser_ends $net [track_y $landing]
    incr index
}
set half_track [expr {$track_width / 2.0}]
set strap [expr {$strap_width / 2.0}]
set mim_column_left [expr {[dict get $riser_x [lindex $risers end]] + $riser_width / 2.0 + $rule(mim_m3) + $edge_margin}]
set mim_column_right [expr {$mim_column_left + $mim_right - $mim_left}]
set vc_bar_x [expr {$mim_column_left - $mim_gap}]
set vss_bar_x [expr {$mim_column_right + $mim_gap}]
set divider_x [expr {$vss_bar_x + $strap + $edge_margin + $resistor_margin + $rule(tap)}]

set divider_ring_top [expr {$lower_ring_bottom - $rule(tap_nwell) - $clearance - 7 * $track_pitch}]
set divider_top_y [expr {$divider_ring_top - $rule(tap) - $resistor_margin}]
set divider_origin_y [expr {$divider_top_y - $div_top}]
set divider_origin_x [expr {$divider_x - $div_left}]
place $divider_master divider $divider_origin_x $divider_origin_y
set divider_bottom_y [expr {$divider_origin_y + $div_bottom}]
set divider_right_x [expr {$divider_origin_x + $div_right}]

set divider_ring_bottom [expr {$divider_bottom_y - $resistor_margin - $rule(tap)}]
set side_tracks [dict create]
set index 0
foreach name {rn rp rg vn vp vc vss} {
    dict set side_tracks top $name [expr {$divider_ring_top + $clearance + $index * $track_pitch}]
    dict set side_tracks bottom $name [expr {$divider_ring_bottom - $clearance - $index * $track_pitch}]
    incr index
}

set spans [head_stubs $heads $divider_x $segment_pitch $head_offset $head_width \
    $divider_top_y $divider_bottom_y $side_tracks divider_track]

# jumpers and external tracks
dict for {key xs} $spans {
    lassign $key side net
    set y [dict get $side_tracks $side [divider_track $net]]
    if {[dict exists $riser_x $net]} {
        lappend xs [dict get $riser_x $net]
        via2_at [dict get $riser_x $net] $y
        dict lappend riser_ends $net $y
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - $half_track}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $half_track}]
}

# divider guard ring
set divider_ring_left [expr {$divider_x - $resistor_margin - $rule(tap)}]
set divider_ring_right [expr {$divider_right_x + $resistor_margin + $rule(tap)}]
tap_ring p $divider_ring_left $divider_ring_bottom $divider_ring_right $divider_ring_top
set tie_x [expr {$divider_ring_left + $rule(tap) / 2.0}]
mcon_at $tie_x [expr {$divider_ring_top - $rule(tap) / 2.0}]
set y_vss [dict get $side_tracks top vss]
rect m1 [expr {$tie_x - 0.15}] [expr {$divider_ring_top - $rule(tap)}] [expr {$tie_x + 0.15}] $y_vss
via1_at $tie_x $y_vss
rect m2 $tie_x [expr {$y_vss - $half_track}] [expr {$divider_x + 1.0}] [expr {$y_vss + $half_track}]

# mim capacitors apart, stacked beside the divider
# top plates strap left to the vc bar, bottom plates right to the vss bar
set column_height [expr {$mim_units * $mim_pitch - $mim_gap}]
set column_top [expr {($divider_ring_top + $divider_ring_bottom + $column_height) / 2.0}]
set top_bar [expr {$column_top + $mim_gap}]
set bottom_bar [expr {$column_top - $column_height - $mim_gap}]
set origin_x [expr {$mim_column_left - $mim_left}]
for {set unit 0} {$unit < $mim_units} {incr unit} {
    set origin_y [expr {$column_top - $mim_top - $unit * $mim_pitch}]
    place $mim_master mim$unit $origin_x $origin_y
    rect m4 [expr {$vc_bar_x - $strap}] [expr {$origin_y - $strap}] $origin_x [expr {$origin_y + $strap}]
    rect m4 [expr {$origin_x + $bottom_tap_left}] [expr {$origin_y - $strap}] [expr {$vss_bar_x + $strap}] [expr {$origin_y + $strap}]
    if {$unit == 0} { set first_strap $origin_y }
    set last_strap $origin_y
}
set vc_x [dict get $riser_x vc]
set vss_x [dict get $riser_x vss]
rect m4 [expr {$vc_bar_x - $strap}] [expr {$last_strap - $strap}] [expr {$vc_bar_x + $strap}] [expr {$top_bar + $strap}]
rect m4 [expr {$vc_x - 0.3}] [expr {$top_bar - $strap}] [expr {$vc_bar_x + $strap}] [expr {$top_bar + $strap}]
via3_at $vc_x $top_bar
rect m4 [expr {$vss_bar_x - $strap}] [expr {$bottom_bar - $strap}] [expr {$vss_bar_x + $strap}] [expr {$first_strap + $strap}]
rect m4 [expr {$vss_x - 0.3}] [expr {$bottom_bar - $strap}] [expr {$vss_bar_x + $strap}] [expr {$bottom_bar + $strap}]
via3_at $vss_x $bottom_bar
dict lappend riser_ends vc $top_bar
dict lappend riser_ends vss $bottom_bar

# risers to the bundle
foreach net $risers {
    set x [dict get $riser_x $net]
    set ends [lsort -real [dict get $riser_ends $net]]
    rect m3 [expr {$x - $riser_width / 2.0}] [lindex $ends 0] [expr {$x + $riser_width / 2.0}] [lindex $ends end]
    via2_at $x [track_y [dict get $riser_landing $net]]
}

# bundle tracks and ports
set bundle_left [expr {$nmos_ring_left - 1.0}]
set bundle_right [expr {max($array_ring_right, $lower_ring_right)}]
foreach net $track_nets {
    set y [track_y $net]
    rect m2 $bundle_left [expr {$y - $half_track}] $bundle_right [expr {$y + $half_track}]
}
foreach net $ports {
    port_label $net [expr {$bundle_left + 0.3}] [track_y $net] metal2
}

finish_layout $cell $out_dir
