# sizes, kept equal to ip/ota.spice
set tail_units 4
set source_units 18
set unit_w 20
set unit_l 8
set pair_units 4
set pair_w 30
set pair_l 2
set stage2_units 8
set mirror_w 8
set mirror_l 4
set switch_w 1
set switch_l 0.5
set rz_w 0.69
set rz_l 60
set mim_units 4
set mim_w 28
set mim_l 28
set plate_strap 10.0

set cell ota
set out_dir build/layout

source layout/procs.tcl

# a place on a track that something lands on
proc reach {key x} {
    global reaches
    dict lappend reaches $key $x
}

proc bundle {prefix top nets} {
    global tracks track_pitch
    set index 0
    foreach net $nets {
        dict set tracks $prefix:$net [expr {$top - ($index + 0.5) * $track_pitch}]
        incr index
    }
    return [expr {$top - $index * $track_pitch}]
}

proc device {geometry name x y_diff source drain gate {mirrored 0}} {
    mos $geometry $name $x $y_diff $source $drain $gate $mirrored
    lassign [dict get $geometry source] a b
    reach $source [expr {$x + ($a + $b) / 2.0}]
    lassign [dict get $geometry drain] a b
    reach $drain [expr {$x + ($a + $b) / 2.0}]
    reach $gate $x
}

proc tie {x_ring y_ring key} {
    global rule
    ring_tie $x_ring $y_ring $key
    reach $key [expr {$x_ring + $rule(tap) / 2.0}]
}

proc riser {x from to} {
    global riser_width
    set y_from [track_y $from]
    set y_to [track_y $to]
    via2_at $x $y_from
    via2_at $x $y_to
    rect m3 [expr {$x - $riser_width / 2.0}] $y_from [expr {$x + $riser_width / 2.0}] $y_to
    reach $from $x
    reach $to $x
}

# n-well rings of a row pair, each tied from its corner nearest the bundle between them
proc well_pair {left right upper_bottom upper_top lower_bottom lower_top upper_key lower_key} {
    global rule
    tap_ring n $left $upper_bottom $right $upper_top
    tie $left $upper_bottom $upper_key
    well $left $upper_bottom $right $upper_top
    tap_ring n $left $lower_bottom $right $lower_top
    tie $left [expr {$lower_top - $rule(tap)}] $lower_key
    well $left $lower_bottom $right $lower_top
}

proc well {x1 y1 x2 y2} {
    global rule
    set margin $rule(tap_nwell)
    rect nwell [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

# centres of a row of equal devices, starting inside a ring
proc row_centres {ring_left pitch count} {
    global rule clearance device_gap
    set start [expr {$ring_left + $rule(tap) + $clearance - $device_gap / 2.0}]
    set centres {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend centres [expr {$start + ($slot + 0.5) * $pitch}]
    }
    return $centres
}

proc row_right {ring_left pitch count} {
    global rule clearance device_gap
    return [expr {$ring_left + 2 * ($rule(tap) + $clearance) + $count * $pitch - $device_gap}]
}

proc left_end {key} {
    global reaches
    return [expr {[tcl::mathfunc::min {*}[dict get $reaches $key]] + 0.1}]
}


# devices
start_layout $cell

set pmos_unit [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt $unit_w $unit_l]
set pmos_pair [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l]
set nmos_unit [mos_geometry sky130::sky130_fd_pr__nfet_01v8 $mirror_w $mirror_l]
set nmos_switch [mos_geometry sky130::sky130_fd_pr__nfet_01v8 $switch_w $switch_l]
set rz_master [make_device sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rz_w]] \
    w $rz_w l $rz_l nx 1 guard 0]
set mim_master [make_device sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l nx 1 ny 1]

lassign [cell_bbox $rz_master] - - rz_half_width rz_half_length
lassign [probe $rz_master m1 -1.0 [expr {$rz_half_length - 3.0}] 1.0 $rz_half_length] - head_inner - head_outer
set head_centre [expr {($head_inner + $head_outer) / 2.0}]

lassign [cell_bbox $mim_master] mim_left mim_bottom mim_right mim_top

load $cell

# output source and tail: two rows of pb units about one bundle
# both rows share one order, so every stub meets a stub of its own net and one track set serves both
set riser_x [dict create out 0.5 vdd 1.7]
set ring_left [expr {[dict get $riser_x vdd] + $riser_width / 2.0 + $clearance + $rule(tap_nwell)}]
set unit_pitch [expr {[width_of $pmos_unit] + $device_gap}]
set unit_count [expr {($tail_units + $source_units) / 2}]
set unit_order [centroid_order [dict create source [expr {$source_units / 2}] tail [expr {$tail_units / 2}]]]
set unit_centres [row_centres $ring_left $unit_pitch $unit_count]
set unit_ring_right [row_right $ring_left $unit_pitch $unit_count]

set a_bottom [bundle a 0.0 {vdd pb common out}]
set upper_bottom $clearance
set upper_diff [expr {$upper_bottom + $rule(tap) + $clearance + 0.4}]
set upper_top [row_top [list $pmos_unit] $upper_diff]
set lower_top [expr {$a_bottom - $clearance}]
set lower_diff [expr {$lower_top - $rule(tap) - $clearance - 0.4}]
set lower_bottom [expr {$lower_diff - [row_top [list $pmos_unit] 0]}]

# input pair: ABBA over BAAB about its own bundle, a dummy at each end, top edge level with the pb rows
set gap_x [expr {$unit_ring_right + $rule(tap_nwell) + $clearance + $riser_width / 2.0}]
dict set riser_x common $gap_x
dict set riser_x mirror [expr {$gap_x + $riser_pitch}]
dict set riser_x stage1 [expr {$gap_x + 2 * $riser_pitch}]
dict set riser_x inp [expr {$gap_x + 3 * $riser_pitch}]
set pair_well_left [expr {max([dict get $riser_x inp] + $riser_width / 2.0 + $clearance, \
    $unit_ring_right + 2 * $rule(tap_nwell) + $rule(nwell_space))}]
set pair_ring_left [expr {$pair_well_left + $rule(tap_nwell)}]
set pair_pitch [expr {[width_of $pmos_pair] + $device_gap}]
set row_share [expr {$pair_units / 2}]
set pair_upper_order [concat dummy [centroid_order [dict create plus $row_share minus $row_share]] dummy]
set pair_lower_order [concat dummy [centroid_order [dict create minus $row_share plus $row_share]] dummy]
set pair_count [llength $pair_upper_order]
set pair_centres [row_centres $pair_ring_left $pair_pitch $pair_count]
set pair_ring_right [row_right $pair_ring_left $pair_pitch $pair_count]

set pair_upper_top $upper_top
set pair_upper_diff [expr {$pair_upper_top - [row_top [list $pmos_pair] 0]}]
set pair_upper_bottom [expr {$pair_upper_diff - 0.4 - $clearance - $rule(tap)}]
set pair_nets {common inp inn stage1 mirror}
set b_bottom [bundle b [expr {$pair_upper_bottom - $clearance}] \
    [concat $pair_nets [lmap net [lreverse $pair_nets] { string cat lower_ $net }]]]
set pair_lower_top [expr {$b_bottom - $clearance}]
set pair_lower_diff [expr {$pair_lower_top - $rule(tap) - $clearance - 0.4}]
set pair_lower_bottom [expr {$pair_lower_diff - [row_top [list $pmos_pair] 0]}]

# mirror and second stage in one row under the pb rows, their bundle below
set nmos_order [concat dummy [centroid_order [dict create stage2 $stage2_units mn1 1 mn2 1]] dummy]
set nmos_pitch [expr {[width_of $nmos_unit] + $device_gap}]
set nmos_centres [row_centres $ring_left $nmos_pitch [llength $nmos_order]]
set nmos_top [expr {$lower_bottom - $rule(tap_nwell) - 2 * $clearance}]
set nmos_diff [expr {$nmos_top - [row_top [list $nmos_unit $nmos_switch] 0]}]
set nmos_bottom [expr {$nmos_diff - 0.4 - $clearance - $rule(tap)}]
set c_bottom [bundle c [expr {$nmos_bottom - $clearance}] {vdd out vss mirror stage1 inp pd}]

# rz lies under the bundle, its stage1 end by the risers from the pair
set rz_top [expr {$c_bottom - $clearance}]
set rz_y [expr {$rz_top - $rule(tap) - $resistor_margin - $rz_half_width}]
set rz_bottom [expr {$rz_y - $rz_half_width - $resistor_margin - $rule(tap)}]
set rz_right [expr {$pair_well_left - 2 * $clearance}]
set rz_x [expr {$rz_right - $rule(tap) - $resistor_margin - $rz_half_length}]
set rz_left [expr {$rz_x - $rz_half_length - $resistor_margin - $rule(tap)}]

# pb rows
set slot 0
foreach centre $unit_centres group $unit_order {
    set drain [expr {$group eq "tail" ? "common" : "out"}]
    device $pmos_unit ${group}_upper$slot $centre $upper_diff a:vdd a:$drain a:pb
    device $pmos_unit ${group}_lower$slot $centre $lower_diff a:vdd a:$drain a:pb 1
    incr slot
}
well_pair $ring_left $unit_ring_right $upper_bottom $upper_top $lower_bottom $lower_top a:vdd a:vdd

# pair rows, wells tied to common
set pair_nets_of [dict create plus {stage1 inp} minus {mirror inn} dummy {common common}]
set slot 0
foreach centre $pair_centres upper $pair_upper_order lower $pair_lower_order {
    lassign [dict get $pair_nets_of $upper] drain gate
    device $pmos_pair pair_upper$slot $centre $pair_upper_diff b:common b:$drain b:$gate
    lassign [dict get $pair_nets_of $lower] drain gate
    device $pmos_pair pair_lower$slot $centre $pair_lower_diff b:lower_common b:lower_$drain b:lower_$gate 1
    incr slot
}
well_pair $pair_ring_left $pair_ring_right $pair_upper_bottom $pair_upper_top \
    $pair_lower_bottom $pair_lower_top b:common b:lower_common

# upper and lower pair tracks joined a quarter pitch off the unit centres, clear of the gate stacks
foreach net $pair_nets centre [lrange $pair_centres 0 [llength $pair_nets]-1] {
    riser [expr {$centre + $pair_pitch / 4.0}] b:$net b:lower_$net
}

# nmos row, power-down switches at its right end
set nmos_nets_of [dict create stage2 {out stage1} mn1 {mirror mirror} mn2 {stage1 mirror} dummy {vss vss}]
set slot 0
foreach centre $nmos_centres group $nmos_order {
    lassign [dict get $nmos_nets_of $group] drain gate
    device $nmos_unit ${group}_$slot $centre $nmos_diff c:vss c:$drain c:$gate
    incr slot
}
set x [expr {[row_right $ring_left $nmos_pitch [llength $nmos_order]] - $rule(tap)}]
set x [expr {$x + [width_of $nmos_switch] / 2.0}]
device $nmos_switch xds $x $nmos_diff c:inp c:stage1 c:pd
set x [expr {$x + [width_of $nmos_switch] + $device_gap}]
device $nmos_switch xdo $x $nmos_diff c:vss c:out c:pd
set nmos_right [expr {$x + [width_of $nmos_switch] / 2.0 + $clearance + $rule(tap)}]
tap_ring p $ring_left $nmos_bottom $nmos_right $nmos_top
tie $ring_left $nmos_bottom c:vss

# rz and its guard ring
place $rz_master rz $rz_x $rz_y 90
tap_ring p $rz_left $rz_bottom $rz_right $rz_top
tie $rz_left [expr {$rz_top - $rule(tap)}] c:vss
set stage1_head [expr {$rz_x + $head_centre}]
stub_down [expr {$stage1_head - 0.2}] [expr {$stage1_head + 0.2}] $rz_y c:stage1
reach c:stage1 $stage1_head

# zero: a via stack on the far head of rz, down to a metal4 bar above the plates
set zero_head [expr {$rz_x - $head_centre}]
via1_at $zero_head $rz_y
via2_at $zero_head $rz_y
square m3 $zero_head $rz_y 0.5
via3_at $zero_head $rz_y
set strap [expr {$strap_width / 2.0}]
set bar_y [expr {$rz_bottom - $clearance - $strap}]
rect m4 [expr {$zero_head - 0.25}] $rz_y [expr {$zero_head + 0.25}] $bar_y

# miller plates in one row, top plates up to the zero bar, bottom plates joined on metal3
set plate_pitch [expr {$mim_right - $mim_left + $mim_gap}]
set plates_top [expr {min($bar_y - $strap, $pair_lower_bottom - $rule(tap_nwell)) - $mim_gap}]
set origin_y [expr {$plates_top - $mim_top}]
set first_x [expr {[dict get $riser_x out] - $riser_width / 2.0 - 0.1 - $mim_left}]
for {set unit 0} {$unit < $mim_units} {incr unit} {
    set origin_x [expr {$first_x + $unit * $plate_pitch}]
    place $mim_master mim$unit $origin_x $origin_y
    rect m4 [expr {$origin_x - $plate_strap}] $origin_y [expr {$origin_x + $plate_strap}] $bar_y
    if {$unit > 0} {
        rect m3 [expr {$origin_x - $plate_pitch + $mim_right}] [expr {$origin_y + $mim_bottom}] \
            [expr {$origin_x + $mim_left}] [expr {$origin_y + $mim_top}]
    }
    set last_x $origin_x
}
set bar_left [expr {min($first_x - $plate_strap, $zero_head - 0.25)}]
set bar_right [expr {max($last_x + $plate_strap, $zero_head + 0.25)}]
rect m4 $bar_left [expr {$bar_y - $strap}] $bar_right [expr {$bar_y + $strap}]

# risers between the bundles, out on down to the first plate
riser [dict get $riser_x out] a:out c:out
riser [dict get $riser_x vdd] a:vdd c:vdd
riser [dict get $riser_x common] a:common b:common
riser [dict get $riser_x mirror] b:lower_mirror c:mirror
riser [dict get $riser_x stage1] b:lower_stage1 c:stage1
riser [dict get $riser_x inp] b:lower_inp c:inp
set x [dict get $riser_x out]
rect m3 [expr {$x - $riser_width / 2.0}] [expr {$plates_top - 0.5}] [expr {$x + $riser_width / 2.0}] [track_y c:out]

# ports and named inner nets
foreach {net key} {vdd a:vdd pb a:pb out a:out inp b:inp inn b:inn vss c:vss pd c:pd} {
    port_label $net [left_end $key] [track_y $key] metal2
}
foreach {net key} {common b:common mirror c:mirror stage1 c:stage1} {
    net_label $net [left_end $key] [track_y $key] metal2
}
net_label zero [expr {($bar_left + $bar_right) / 2.0}] $bar_y metal4

# tracks, each as long as what lands on it
set half_track [expr {$track_width / 2.0}]
dict for {key y} $tracks {
    set xs [lsort -real [dict get $reaches $key]]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half_track}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half_track}]
}

finish_layout $cell $out_dir
