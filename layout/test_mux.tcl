# sizes, kept equal to ip/test_mux.spice
set series_n_w 2
set series_n_l 0.5
set series_p_w 3
set series_p_l 0.5
set shunt_w 0.42
set shunt_l 0.5
set feed_w 0.42
set feed_l 1
set copy_w 20
set copy_l 8

set cell test_mux
set out_dir build/layout

source layout/procs.tcl

# spacings of this block (um)
set stub_gap 0.2
set well_gap 0.6
set column_left 0.0
set riser_x [dict create tpin 0.5 vss 1.7 vdd 2.9]
set ring_left 3.6

# stubs of a device on metal1, via pads included, about its centre
proc stub_reach {geometry} {
    global rule
    set pad [expr {$rule(via1) / 2.0 + $rule(via1_metal)}]
    lassign [dict get $geometry source] a b
    lassign [dict get $geometry drain] c d
    return [list [expr {min($a, ($a + $b) / 2.0 - $pad)}] [expr {max($d, ($c + $d) / 2.0 + $pad)}]]
}

# centres along x for devices of both rows in one order
# the two rows share the bundle, so no stub may fall beside another, whatever row it comes from
proc spread {entries} {
    global stub_gap device_gap
    set placed {}
    foreach entry $entries {
        lassign $entry row geometry
        lassign [stub_reach $geometry] low high
        set x 0.0
        foreach previous $placed {
            lassign $previous previous_row previous_geometry previous_x
            lassign [stub_reach $previous_geometry] - previous_high
            set x [expr {max($x, $previous_x + $previous_high + $stub_gap - $low)}]
            if {$previous_row eq $row} {
                set x [expr {max($x, $previous_x + [dict get $previous_geometry right] + $device_gap - [dict get $geometry left])}]
            }
        }
        lappend placed [list $row $geometry $x]
    }
    return [lmap item $placed { lindex $item 2 }]
}

proc net_of {key} {
    return [lindex [split $key :] 0]
}

# a place on a track that something lands on
proc reach {strip key x} {
    global reaches
    dict lappend reaches "$strip $key" $x
}

proc bundle {strip bundle_top order} {
    global tracks track_pitch strip_tracks
    set tracks {}
    set index 0
    foreach key $order {
        dict set tracks $key [expr {$bundle_top - ($index + 0.5) * $track_pitch}]
        incr index
    }
    dict set strip_tracks $strip $tracks
    return [expr {$bundle_top - $index * $track_pitch}]
}

# one gate: nmos above its bundle in a p ring, pmos hung below in an n ring
# entries are {row geometry name source drain gate}, left to right
proc gate_strip {strip ring_top order entries} {
    global rule clearance ring_left
    set xs [spread $entries]
    set upper {}
    set lower {}
    set low 1e9
    set high -1e9
    foreach entry $entries x $xs {
        set geometry [lindex $entry 1]
        if {[lindex $entry 0] eq "upper"} { lappend upper $geometry } else { lappend lower $geometry }
        set low [expr {min($low, $x + [dict get $geometry left])}]
        set high [expr {max($high, $x + [dict get $geometry right])}]
    }
    set shift [expr {$ring_left + $rule(tap) + $clearance - $low}]
    set ring_right [expr {$high + $shift + $clearance + $rule(tap)}]

    set upper_diff [expr {$ring_top - [row_top $upper 0]}]
    set upper_bottom [expr {$upper_diff - 0.4 - $clearance - $rule(tap)}]
    set bundle_bottom [bundle $strip [expr {$upper_bottom - $clearance}] $order]
    set lower_top [expr {$bundle_bottom - $clearance}]
    set lower_diff [expr {$lower_top - $rule(tap) - $clearance - 0.4}]
    set lower_bottom [expr {$lower_diff - [row_top $lower 0]}]

    foreach entry $entries x $xs {
        lassign $entry row geometry name source drain gate
        set x [expr {$x + $shift}]
        if {$row eq "upper"} {
            mos $geometry $name $x $upper_diff $source $drain $gate
        } else {
            mos $geometry $name $x $lower_diff $source $drain $gate 1
        }
        lassign [dict get $geometry source] a b
        reach $strip $source [expr {$x + ($a + $b) / 2.0}]
        lassign [dict get $geometry drain] a b
        reach $strip $drain [expr {$x + ($a + $b) / 2.0}]
        reach $strip $gate $x
    }

    tap_ring p $ring_left $upper_bottom $ring_right $ring_top
    ring_tie $ring_left $upper_bottom vss
    tap_ring n $ring_left $lower_bottom $ring_right $lower_top
    ring_tie $ring_left [expr {$lower_top - $rule(tap)}] vdd
    foreach net {vss vdd} { reach $strip $net [expr {$ring_left + $rule(tap) / 2.0}] }
    set well_left [expr {$ring_left - $rule(tap_nwell)}]
    set well_right [expr {$ring_right + $rule(tap_nwell)}]
    set well_bottom [expr {$lower_bottom - $rule(tap_nwell)}]
    rect nwell $well_left $well_bottom $well_right [expr {$lower_top + $rule(tap_nwell)}]
    return [dict create well_bottom $well_bottom well_right $well_right ring_bottom $lower_bottom]
}


# devices
start_layout $cell

set nmos_series [mos_geometry sky130::sky130_fd_pr__nfet_01v8 $series_n_w $series_n_l]
set pmos_series [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt $series_p_w $series_p_l]
set nmos_shunt [mos_geometry sky130::sky130_fd_pr__nfet_01v8 $shunt_w $shunt_l]
set pmos_shunt [mos_geometry sky130::sky130_fd_pr__pfet_01v8 $shunt_w $shunt_l]
set pmos_feed [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt $feed_w $feed_l]
set pmos_copy [mos_geometry sky130::sky130_fd_pr__pfet_01v8_lvt $copy_w $copy_l]

load $cell

# vn and vp gates, the pin end on the left
# each tee's middle device lies between its outer two along x, in the row of the other polarity
# vn and vp run between two vss tracks to their ports on the strip's right edge
set strips {}
set top 0.0
foreach node {vn vp} {
    set order [list vss $node vss:1 sel_$node teen_$node tpin tee_$node sel_${node}_b vdd]
    set entries [list \
        [list upper $nmos_series XN[string toupper $node]T tpin teen_$node sel_$node] \
        [list lower $pmos_series XP[string toupper $node]T tpin tee_$node sel_${node}_b] \
        [list upper $nmos_shunt XN[string toupper $node]D vss tee_$node sel_${node}_b] \
        [list lower $pmos_shunt XP[string toupper $node]U vdd teen_$node sel_$node] \
        [list upper $nmos_series XN[string toupper $node] teen_$node $node sel_$node] \
        [list lower $pmos_series XP[string toupper $node] tee_$node $node sel_${node}_b]]
    set extent [gate_strip $node $top $order $entries]
    dict set strip_right $node [dict get $extent well_right]
    lappend strips $node
    set top [expr {[dict get $extent well_bottom] - $well_gap}]
}

# bias copy gate and the copy leg's gate switches
set order {vss sel_bias pb copy tpin copy_gate sel_bias_b vdd}
set entries [list \
    [list upper $nmos_series XNBC tpin copy sel_bias] \
    [list lower $pmos_series XPBC tpin copy sel_bias_b] \
    [list upper $nmos_shunt XNGATE pb copy_gate sel_bias] \
    [list lower $pmos_feed XPGATE pb copy_gate sel_bias_b] \
    [list lower $pmos_shunt XPPARK vdd copy_gate sel_bias]]
set bias_extent [gate_strip bias $top $order $entries]
dict set strip_right bias [dict get $bias_extent well_right]
lappend strips bias

# copy leg hung below its own short bundle, fed from the bias bundle by risers on the right
set copy_bottom [bundle copy [expr {[dict get $bias_extent ring_bottom] - $clearance}] {copy copy_gate vdd}]
set copy_top [expr {$copy_bottom - $clearance}]
set copy_diff [expr {$copy_top - $rule(tap) - $clearance - 0.4}]
set copy_ring_bottom [expr {$copy_diff - [row_top [list $pmos_copy] 0]}]
set x [expr {$ring_left + $rule(tap) + $clearance - [dict get $pmos_copy left]}]
mos $pmos_copy XPCOPY $x $copy_diff vdd copy copy_gate 1
lassign [dict get $pmos_copy source] a b
reach copy vdd [expr {$x + ($a + $b) / 2.0}]
lassign [dict get $pmos_copy drain] a b
reach copy copy [expr {$x + ($a + $b) / 2.0}]
reach copy copy_gate $x
set copy_ring_right [expr {$x + [dict get $pmos_copy right] + $clearance + $rule(tap)}]
tap_ring n $ring_left $copy_ring_bottom $copy_ring_right $copy_top
ring_tie $ring_left [expr {$copy_top - $rule(tap)}] vdd
reach copy vdd [expr {$ring_left + $rule(tap) / 2.0}]
rect nwell [expr {$ring_left - $rule(tap_nwell)}] [expr {$copy_ring_bottom - $rule(tap_nwell)}] \
    [expr {$copy_ring_right + $rule(tap_nwell)}] [expr {$copy_top + $rule(tap_nwell)}]
dict set strip_right copy [expr {$copy_ring_right + $rule(tap_nwell)}]
lappend strips copy

# copy and copy_gate risers over the bias strip's ring, inside the copy leg's width
set copy_riser_x [dict create \
    copy [expr {[dict get $strip_right copy] - $riser_pitch - $riser_width / 2.0}] \
    copy_gate [expr {[dict get $strip_right copy] - $riser_width / 2.0}]]
foreach net {copy copy_gate} {
    set x [dict get $copy_riser_x $net]
    set y_from [dict get $strip_tracks bias $net]
    set y_to [dict get $strip_tracks copy $net]
    via2_at $x $y_from
    via2_at $x $y_to
    rect m3 [expr {$x - $riser_width / 2.0}] $y_to [expr {$x + $riser_width / 2.0}] $y_from
    reach bias $net $x
    reach copy $net $x
}

# tpin, vss and vdd risers on the left edge, down every strip that uses them
dict for {net x} $riser_x {
    set ys {}
    foreach strip $strips {
        dict for {key y} [dict get $strip_tracks $strip] {
            if {[net_of $key] ne $net} continue
            via2_at $x $y
            lappend ys $y
            reach $strip $key $x
        }
    }
    set ys [lsort -real $ys]
    dict set riser_span $net [list [lindex $ys 0] [lindex $ys end]]
    rect m3 [expr {$x - $riser_width / 2.0}] [lindex $ys 0] [expr {$x + $riser_width / 2.0}] [lindex $ys end]
}

# ports on the left end of their tracks, vn and vp on the right edge
set label_left [expr {$column_left + 0.3}]
foreach {strip nets} {vn {sel_vn sel_vn_b} vp {sel_vp sel_vp_b} bias {sel_bias sel_bias_b pb}} {
    foreach net $nets {
        reach $strip $net $label_left
        port_label $net $label_left [dict get $strip_tracks $strip $net] metal2
    }
}
foreach node {vn vp} {
    set x [expr {[dict get $strip_right $node] - 0.3}]
    foreach key [list vss $node vss:1] { reach $node $key $x }
    port_label $node $x [dict get $strip_tracks $node $node] metal2
}
foreach net {tpin vss vdd} {
    lassign [dict get $riser_span $net] low high
    port_label $net [dict get $riser_x $net] [expr {($low + $high) / 2.0}] metal3
}

# inner nets named as in the schematic
foreach {strip nets} {vn {teen_vn tee_vn} vp {teen_vp tee_vp} bias {copy copy_gate}} {
    foreach net $nets {
        set x [expr {[tcl::mathfunc::min {*}[dict get $reaches "$strip $net"]] + 0.1}]
        net_label $net $x [dict get $strip_tracks $strip $net] metal2
    }
}

# tracks, each as long as what lands on it
set half_track [expr {$track_width / 2.0}]
foreach strip $strips {
    dict for {key y} [dict get $strip_tracks $strip] {
        set xs [lsort -real [dict get $reaches "$strip $key"]]
        rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half_track}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half_track}]
    }
}

finish_layout $cell $out_dir
