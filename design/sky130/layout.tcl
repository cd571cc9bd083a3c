package require json

set sizes_file [expr {[info exists env(SIZES_FILE)] ? $env(SIZES_FILE) : "build/sky130/sizes.json"}]
set gds_file [expr {[info exists env(GDS_FILE)] ? $env(GDS_FILE) : "build/sky130/correlator.gds"}]

# placement table
array set place {
    grid            0.005
    segment_gap     0.28
    track_width     0.28
    track_pitch     0.42
    rail_width      0.26
    rail_pitch      0.40
    track_start     0.18
    strip_reach     0.18
    rail_above_track 0.45
    rail_beyond_diff 0.27
    rail_reach      0.17
    route_margin    0.20
    channel_width   0.40
    channel_pitch   0.70
    tap_half        0.205
    row_gap         0.30
    well_gap        0.40
    well_enclosure  0.18
    pin_stub        1.00
    max_rows        4
    edge_margin     0.50
}

# vertical channels, left to right
set channels {vss ibias rf_p lo_p xp out_p tail out_n xn lo_n rf_n rst vdd}

# track order inside an array, lowest first
set track_order {xp out_p out_n xn tail ibias vdd vss}

# nets routed as matched pairs, with equal spans in every array
set matched_pairs {{out_p out_n} {xp xn} {rf_p rf_n} {lo_p lo_n}}

# ports reached from the bottom edge, all others from the top edge
set bottom_ports {vss ibias rf_p rf_n}

proc on_grid {value} {
    global place
    return [expr {round($value / $place(grid)) * $place(grid)}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc paint_centered {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc channel_x {net} {
    global channels place
    set index [lsearch -exact $channels $net]
    if {$index < 0} {
        error "net $net has no channel"
    }
    return [expr {($index - ([llength $channels] - 1) / 2.0) * $place(channel_pitch)}]
}

# vias

proc draw_mcon {x y} {
    paint_centered mcon $x $y 0.17 0.17
}

proc draw_via1 {x y} {
    paint_centered via1 $x $y 0.26 0.26
}

# m1 below, m3 channel above
proc draw_stack {x y} {
    draw_via1 $x $y
    paint_centered m2 $x $y 0.38 0.28
    paint_centered via2 $x $y 0.28 0.28
    paint_centered m3 $x $y 0.40 0.34
}

# m2 track below, m3 channel above
proc draw_via2 {x y} {
    paint_centered via2 $x $y 0.28 0.28
    paint_centered m3 $x $y 0.40 0.34
}

# sizes

proc read_sizes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [::json::json2dict $text]
}

proc device {name} {
    global sizes
    foreach entry [dict get $sizes devices] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "sizes have no device $name"
}

proc group_of {name} {
    global sizes
    return [dict get $sizes groups [dict get [device $name] group]]
}

proc finger_count {name} {
    return [dict get [group_of $name] nf]
}

# device segments

proc segment_cell {model w l nf} {
    global segment_cache
    set key [list $model $w $l $nf]
    if {[info exists segment_cache($key)]} {
        return $segment_cache($key)
    }
    set cell [magic::gencell_makecell sky130::$model \
        w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 0]
    set segment_cache($key) [measure_segment $cell $model $nf]
    return $segment_cache($key)
}

# the generator's helpers read box sizes in default units, so microns are
# switched on only while measuring
proc layer_bbox {layer} {
    units microns
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    units default
    return $bbox
}

proc has_layer_at {layer x y} {
    select clear
    box values [um [expr {$x - 0.005}]] [um [expr {$y - 0.005}]] \
        [um [expr {$x + 0.005}]] [um [expr {$y + 0.005}]]
    select area $layer
    set found [llength [lindex [what -list] 0]]
    select clear
    return [expr {$found > 0}]
}

# the generator leaves every finger unconnected, so its contact columns
# and gate contacts are measured here and wired by the array router
proc measure_segment {cell model nf} {
    set parent [cellname list self]
    load $cell
    if {[string match *pfet* $model]} {
        set diff pdiff
        set diffc pdiffc
    } else {
        set diff ndiff
        set diffc ndiffc
    }
    lassign [layer_bbox $diffc] contact_left - contact_right -
    lassign [layer_bbox $diff] diff_left diff_bottom diff_right diff_top
    lassign [layer_bbox poly] - poly_bottom - poly_top
    lassign [layer_bbox polycont] - gate_bottom - gate_top
    set first [expr {$contact_left + 0.085}]
    set pitch [expr {($contact_right - 0.085 - $first) / $nf}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$first + $j * $pitch}]
    }
    set middle [expr {($diff_bottom + $diff_top) / 2.0}]
    set top_contact [expr {$gate_top - 0.085}]
    set bottom_contact [expr {$gate_bottom + 0.085}]
    set gates {}
    set sides {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$first + ($k + 0.5) * $pitch}]
        lappend gates $x
        if {[has_layer_at polycont $x $top_contact]} {
            lappend sides top
        } else {
            lappend sides bottom
        }
    }
    load $parent
    return [dict create cell $cell columns $columns gates $gates sides $sides \
        middle $middle half_width [expr {$diff_top - $middle}] \
        diff_left $diff_left diff_right $diff_right \
        poly_bottom [expr {$poly_bottom - $middle}] poly_top [expr {$poly_top - $middle}] \
        top_contact [expr {$top_contact - $middle}] \
        bottom_contact [expr {$bottom_contact - $middle}]]
}

# finger plans

proc finger {name left} {
    set entry [device $name]
    set source [dict get $entry s]
    set drain [dict get $entry d]
    if {$left eq $drain} {
        return [list $name [dict get $entry g] $drain $source]
    }
    return [list $name [dict get $entry g] $source $drain]
}

proc dummy {name} {
    set body [dict get [device $name] b]
    return [list dummy $body $body $body]
}

proc chain {names left} {
    set fingers {}
    foreach name $names {
        set f [finger $name $left]
        lappend fingers $f
        set left [lindex $f 3]
    }
    return $fingers
}

# two devices of one group, the second outermost in odd rows, with drains at
# both ends so that every source column lies between a finger of each device
# and no source wiring can favour either
proc pair_fingers {first second rows} {
    set nf [finger_count $first]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set share [expr {$nf / $rows + ($r < $nf % $rows)}]
        lassign [expr {$r % 2 ? [list $second $first] : [list $first $second]}] outer inner
        set order {}
        for {set k 0} {$k < 2 * $share} {incr k} {
            lappend order [expr {(($k + 1) / 2) % 2 ? $inner : $outer}]
        }
        set left [dict get [device $outer] d]
        lappend result [concat [list [dummy $first]] [chain $order $left] [list [dummy $second]]]
    }
    return $result
}

proc device_between {names source drain} {
    foreach name $names {
        set entry [device $name]
        if {[dict get $entry s] eq $source && [dict get $entry d] eq $drain} {
            return $name
        }
    }
    error "no device of $names runs from $source to $drain"
}

# each source column of the quad lies between the two devices that share
# it, so the source wiring cannot tilt their split of the current, and the
# two sources alternate ABBA along the row for a common centroid
proc quad_fingers {} {
    set quad {MQ1 MQ2 MQ3 MQ4}
    set nf [finger_count MQ1]
    set sources [list [dict get [device MQ1] s] [dict get [device MQ3] s]]
    set drains [list [dict get [device MQ1] d] [dict get [device MQ2] d]]
    set order {}
    for {set j 0} {$j < 2 * $nf} {incr j} {
        set source [lindex $sources [expr {$j % 4 == 1 || $j % 4 == 2}]]
        set left [lindex $drains [expr {$j % 2}]]
        set right [lindex $drains [expr {1 - $j % 2}]]
        lappend order [device_between $quad $source $left] [device_between $quad $source $right]
    }
    set left [lindex $drains 0]
    return [concat [list [dummy MQ1]] [chain $order $left] [list [dummy MQ4]]]
}

# a long mirror is folded into rows, each with its own dummies; the diode's
# pairs go to the last rows and spread evenly through the tail's, and odd
# fingers close the last row
proc mirror_fingers {names rows} {
    lassign $names tail diode
    set tail_pairs [expr {[finger_count $tail] / 2}]
    set diode_pairs 0
    if {$diode ne ""} {
        set diode_pairs [expr {[finger_count $diode] / 2}]
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set tail_share [expr {$tail_pairs / $rows + ($r < $tail_pairs % $rows)}]
        set diode_share [expr {$diode_pairs / $rows + ($r >= $rows - $diode_pairs % $rows)}]
        set total [expr {$tail_share + $diode_share}]
        set slots [lrepeat $total $tail]
        for {set i 0} {$i < $diode_share} {incr i} {
            lset slots [expr {int(($i + 0.5) * $total / $diode_share)}] $diode
        }
        set sequence {}
        foreach name $slots {
            lappend sequence $name $name
        }
        if {$r == $rows - 1} {
            foreach name $names {
                if {[finger_count $name] % 2} {
                    lappend sequence $name
                }
            }
        }
        set fingers [chain $sequence [dict get [device $tail] s]]
        lappend result [concat [list [dummy $tail]] $fingers [list [dummy $tail]]]
    }
    return $result
}

proc reset_fingers {} {
    set order [lrepeat [finger_count MR] MR]
    return [chain $order [dict get [device MR] d]]
}

# array router

proc same_size {first second} {
    set a [group_of $first]
    set b [group_of $second]
    foreach key {model w l} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

# flip swaps each matched pair, so that alternate rows give the first and
# the second net of a pair the lower track and the nearer rail
proc ordered {nets flip} {
    global track_order matched_pairs
    set result {}
    foreach net $track_order {
        if {$net in $nets} {
            lappend result $net
        }
    }
    foreach net $nets {
        if {$net ni $result} {
            lappend result $net
        }
    }
    if {$flip} {
        foreach pair $matched_pairs {
            set i [lsearch -exact $result [lindex $pair 0]]
            set j [lsearch -exact $result [lindex $pair 1]]
            if {$i >= 0 && $j >= 0} {
                lset result $i [lindex $pair 1]
                lset result $j [lindex $pair 0]
            }
        }
    }
    return $result
}

proc add_span {spans_name net x} {
    upvar $spans_name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x0 x1
        dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

proc match_spans {spans} {
    global matched_pairs
    foreach pair $matched_pairs {
        lassign $pair first second
        foreach kind {track top bottom} {
            set a [list $kind $first]
            set b [list $kind $second]
            if {[dict exists $spans $a] && [dict exists $spans $b]} {
                lassign [dict get $spans $a] a0 a1
                lassign [dict get $spans $b] b0 b1
                set union [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
                dict set spans $a $union
                dict set spans $b $union
            }
        }
    }
    return $spans
}

proc plan_array {name fingers model w l flip} {
    global place

    # diffusion breaks
    set segments {}
    set current {}
    foreach f $fingers {
        if {[llength $current] && [lindex $current end 3] ne [lindex $f 2]} {
            lappend segments $current
            set current {}
        }
        lappend current $f
    }
    lappend segments $current

    # segments, left to right
    set placed {}
    set columns {}
    set gates {}
    set edge 0.0
    set top_pad {}
    set bottom_pad {}
    set poly_top 0.0
    set poly_bottom 0.0
    foreach segment $segments {
        set shape [segment_cell $model $w $l [llength $segment]]
        if {"top" in [dict get $shape sides]} {
            set top_pad [dict get $shape top_contact]
        }
        if {"bottom" in [dict get $shape sides]} {
            set bottom_pad [dict get $shape bottom_contact]
        }
        set poly_top [expr {max($poly_top, [dict get $shape poly_top])}]
        set poly_bottom [expr {min($poly_bottom, [dict get $shape poly_bottom])}]
        set x [expr {$edge - [dict get $shape diff_left]}]
        set edge [expr {$x + [dict get $shape diff_right] + $place(segment_gap)}]
        lappend placed [list [dict get $shape cell] $x [dict get $shape middle]]
        set nets [list [lindex $segment 0 2]]
        foreach f $segment {
            lappend nets [lindex $f 3]
        }
        foreach cx [dict get $shape columns] net $nets {
            lappend columns [list [expr {$x + $cx}] $net]
        }
        foreach gx [dict get $shape gates] side [dict get $shape sides] f $segment {
            lappend gates [list [expr {$x + $gx}] $side [lindex $f 1]]
        }
    }
    set shift [expr {-($edge - $place(segment_gap)) / 2.0}]
    set placed [lmap p $placed {lreplace $p 1 1 [expr {[lindex $p 1] + $shift}]}]
    set columns [lmap c $columns {list [expr {[lindex $c 0] + $shift}] [lindex $c 1]}]
    set gates [lmap g $gates {lreplace $g 0 0 [expr {[lindex $g 0] + $shift}]}]

    # tracks over the diffusion
    set half [dict get $shape half_width]
    set terminal_nets [ordered [lsort -unique [lmap c $columns {lindex $c 1}]] $flip]
    set tracks {}
    set y [expr {-$half + $place(track_start)}]
    foreach net $terminal_nets {
        dict set tracks $net $y
        set last_track $y
        set y [expr {$y + $place(track_pitch)}]
    }
    set strip_top [expr {max($half, $last_track + $place(strip_reach))}]

    # gate rails
    set top_nets [ordered [lsort -unique [lmap g $gates {
        if {[lindex $g 1] ne "top"} continue
        lindex $g 2
    }]] $flip]
    set bottom_nets [ordered [lsort -unique [lmap g $gates {
        if {[lindex $g 1] ne "bottom"} continue
        lindex $g 2
    }]] $flip]
    set rails {}
    set y [expr {max($last_track + $place(rail_above_track), $half + $place(rail_beyond_diff), $top_pad)}]
    set top $strip_top
    foreach net $top_nets {
        dict set rails top $net $y
        set top [expr {$y + $place(rail_reach)}]
        set y [expr {$y + $place(rail_pitch)}]
    }
    set y -$half
    if {$bottom_pad ne ""} {
        set y [expr {min(-$half - $place(rail_beyond_diff), $bottom_pad)}]
    }
    set bottom [expr {min(-$half, $poly_bottom)}]
    foreach net $bottom_nets {
        dict set rails bottom $net $y
        set bottom [expr {$y - $place(rail_reach)}]
        set y [expr {$y - $place(rail_pitch)}]
    }
    set top [expr {max($top, $poly_top)}]

    # spans, out to the channels
    set spans {}
    foreach c $columns {
        add_span spans [list track [lindex $c 1]] [lindex $c 0]
    }
    foreach g $gates {
        add_span spans [list [lindex $g 1] [lindex $g 2]] [lindex $g 0]
    }
    foreach key [dict keys $spans] {
        add_span spans $key [channel_x [lindex $key 1]]
    }
    set spans [match_spans $spans]
    set left [expr {[lindex $columns 0 0] - $place(route_margin)}]
    set right [expr {[lindex $columns end 0] + $place(route_margin)}]
    dict for {key span} $spans {
        set left [expr {min($left, [lindex $span 0] - $place(route_margin))}]
        set right [expr {max($right, [lindex $span 1] + $place(route_margin))}]
    }

    return [dict create name $name model $model placed $placed columns $columns \
        span [expr {[lindex $columns end 0] - [lindex $columns 0 0]}] \
        gates $gates half $half tracks $tracks rails $rails spans $spans \
        top_pad $top_pad bottom_pad $bottom_pad \
        strip_top $strip_top top $top bottom $bottom left $left right $right]
}

proc draw_array {plan y0} {
    global place connections

    # segments
    foreach p [dict get $plan placed] {
        lassign $p cell x middle
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um [expr {$y0 - $middle}]]
    }
    set half [dict get $plan half]
    set tracks [dict get $plan tracks]
    set rails [dict get $plan rails]
    set spans [dict get $plan spans]

    # source and drain columns
    foreach c [dict get $plan columns] {
        lassign $c x net
        set track_y [dict get $tracks $net]
        if {$track_y + $place(strip_reach) > $half} {
            paint_box m1 [expr {$x - 0.115}] [expr {$y0 + $half - 0.05}] \
                [expr {$x + 0.115}] [expr {$y0 + $track_y + $place(strip_reach)}]
        }
        paint_centered m1 $x [expr {$y0 + $track_y}] 0.26 0.36
        draw_via1 $x [expr {$y0 + $track_y}]
    }

    # tracks
    dict for {net track_y} $tracks {
        lassign [dict get $spans [list track $net]] x0 x1
        paint_box m2 [expr {$x0 - $place(route_margin)}] [expr {$y0 + $track_y - $place(track_width) / 2}] \
            [expr {$x1 + $place(route_margin)}] [expr {$y0 + $track_y + $place(track_width) / 2}]
        draw_via2 [channel_x $net] [expr {$y0 + $track_y}]
        lappend connections($net) [expr {$y0 + $track_y}]
    }

    # gate columns
    foreach g [dict get $plan gates] {
        lassign $g x side net
        set rail_y [dict get $rails $side $net]
        if {$side eq "top"} {
            set pad [dict get $plan top_pad]
        } else {
            set pad [dict get $plan bottom_pad]
        }
        paint_box li [expr {$x - 0.085}] [expr {$y0 + min($pad, $rail_y) - 0.085}] \
            [expr {$x + 0.085}] [expr {$y0 + max($pad, $rail_y) + 0.085}]
        draw_mcon $x [expr {$y0 + $rail_y}]
    }

    # gate rails
    dict for {side nets} $rails {
        dict for {net rail_y} $nets {
            lassign [dict get $spans [list $side $net]] x0 x1
            paint_box m1 [expr {$x0 - $place(route_margin)}] [expr {$y0 + $rail_y - $place(rail_width) / 2}] \
                [expr {$x1 + $place(route_margin)}] [expr {$y0 + $rail_y + $place(rail_width) / 2}]
            draw_stack [channel_x $net] [expr {$y0 + $rail_y}]
            lappend connections($net) [expr {$y0 + $rail_y}]
        }
    }
}

# folding

proc plan_group {name fingers device flip} {
    set group [group_of $device]
    return [plan_array $name $fingers [dict get $group model] [dict get $group w] [dict get $group l] $flip]
}

# a group drawn in one row, in two rows and so on up to max_rows
proc fold_options {fingers_command name device flip} {
    global place
    set limit [expr {min($place(max_rows), max(1, [finger_count $device] / 2))}]
    set options {}
    for {set rows 1} {$rows <= $limit} {incr rows} {
        # alternate rows swap the matched tracks
        set row_plans {}
        set row_flip $flip
        foreach fingers [{*}$fingers_command $rows] {
            lappend row_plans [plan_group $name $fingers $device $row_flip]
            set row_flip [expr {!$row_flip}]
        }
        lappend options $row_plans
    }
    return $options
}

proc widest {row_plans} {
    return [tcl::mathfunc::max {*}[lmap plan $row_plans {dict get $plan span}]]
}

# the fewest rows that keep a group within the width
proc fold {width options} {
    foreach row_plans $options {
        if {[widest $row_plans] <= $width} {
            return $row_plans
        }
    }
    return [lindex $options end]
}

proc stack_area {groups} {
    global place channels
    set left [channel_x [lindex $channels 0]]
    set right [channel_x [lindex $channels end]]
    set height 0.0
    dict for {name row_plans} $groups {
        foreach plan $row_plans {
            set left [expr {min($left, [dict get $plan left])}]
            set right [expr {max($right, [dict get $plan right])}]
            set height [expr {$height + [dict get $plan top] - [dict get $plan bottom] \
                + 2 * $place(row_gap) + 2 * $place(tap_half)}]
        }
    }
    return [expr {($right - $left) * $height}]
}

# the quad and the reset switch are never folded; the other groups fold to
# the width, among those their folds give, that makes the least area
proc plan_correlator {} {
    global plans channels place

    # every second group that carries the outputs swaps their order
    set fixed [dict create \
        quad [list [plan_group quad [quad_fingers] MQ1 0]] \
        reset [list [plan_group reset [reset_fingers] MR 1]]]
    set folding [dict create \
        input [fold_options {pair_fingers MIP MIN} input MIP 0] \
        load_cross [fold_options {pair_fingers MLXP MLXN} load_cross MLXP 0] \
        load_diode [fold_options {pair_fingers MLDP MLDN} load_diode MLDP 1]]
    if {[same_size MB MT]} {
        dict set folding mirror [fold_options {mirror_fingers {MT MB}} mirror MT 0]
    } else {
        dict set folding mirror_diode [fold_options {mirror_fingers MB} mirror MB 0]
        dict set folding mirror [fold_options {mirror_fingers MT} mirror MT 0]
    }

    # candidate widths
    set least [expr {([llength $channels] - 1) * $place(channel_pitch)}]
    dict for {name row_plans} $fixed {
        set least [expr {max($least, [widest $row_plans])}]
    }
    set widths [list $least]
    dict for {name options} $folding {
        foreach row_plans $options {
            lappend widths [widest $row_plans]
        }
    }
    # least area
    set best {}
    foreach width [lsort -real -unique $widths] {
        if {$width < $least} {
            continue
        }
        set groups $fixed
        dict for {name options} $folding {
            dict set groups $name [fold $width $options]
        }
        set area [stack_area $groups]
        if {$best eq "" || $area < $best} {
            set best $area
            array set plans $groups
        }
    }
}

# rows

proc stack_array {plan} {
    global place cursor extent
    set center [expr {$cursor + $place(row_gap) - [dict get $plan bottom]}]
    draw_array $plan $center
    set cursor [expr {$center + [dict get $plan top] + $place(row_gap)}]
    set extent(left) [expr {min($extent(left), [dict get $plan left])}]
    set extent(right) [expr {max($extent(right), [dict get $plan right])}]
}

proc stack_tap {kind} {
    global place cursor tap_rows
    set center [expr {$cursor + $place(tap_half)}]
    lappend tap_rows [list $kind $center]
    set cursor [expr {$center + $place(tap_half)}]
}

proc stack_rows {row_plans kind} {
    foreach plan $row_plans {
        stack_array $plan
        stack_tap $kind
    }
}

proc draw_mirror {} {
    global plans
    if {[info exists plans(mirror_diode)]} {
        stack_rows $plans(mirror_diode) ptap
    }
    stack_rows $plans(mirror) ptap
}

proc draw_input_pair {} {
    global plans
    stack_rows $plans(input) ptap
}

proc draw_quad {} {
    global plans
    stack_rows $plans(quad) ptap
}

proc draw_reset {} {
    global plans
    stack_rows $plans(reset) ptap
}

proc draw_load {} {
    global place cursor well plans
    set well(bottom) [expr {$cursor + $place(well_gap)}]
    set cursor [expr {$well(bottom) + $place(well_enclosure)}]
    stack_tap ntap
    stack_rows $plans(load_cross) ntap
    stack_rows $plans(load_diode) ntap
    set well(top) [expr {$cursor + $place(well_enclosure)}]
}

proc draw_tap_row {kind y x0 x1} {
    global place connections
    if {$kind eq "ptap"} {
        lassign {psd psc vss} diff contact net
    } else {
        lassign {nsd nsc vdd} diff contact net
    }
    paint_box $diff $x0 [expr {$y - $place(tap_half)}] $x1 [expr {$y + $place(tap_half)}]
    paint_box $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_box li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    paint_box mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_box m1 [expr {$x0 + 0.06}] [expr {$y - 0.145}] [expr {$x1 - 0.06}] [expr {$y + 0.145}]
    draw_stack [channel_x $net] $y
    lappend connections($net) $y
}

proc draw_taps {} {
    global tap_rows extent
    foreach row $tap_rows {
        draw_tap_row {*}$row $extent(left) $extent(right)
    }
}

proc draw_well {} {
    global place well extent
    paint_box nwell [expr {$extent(left) - $place(well_enclosure)}] $well(bottom) \
        [expr {$extent(right) + $place(well_enclosure)}] $well(top)
}

# channels

proc channel_extent {net} {
    global connections matched_pairs bottom_ports sizes well place

    # a port that no device reaches still gets its pin at the edge
    if {![info exists connections($net)]} {
        if {$net in $bottom_ports} {
            return [list 0.0 $place(pin_stub)]
        }
        return [list [expr {$well(top) - $place(pin_stub)}] $well(top)]
    }
    set ys $connections($net)
    foreach pair $matched_pairs {
        if {$net in $pair} {
            foreach other $pair {
                if {[info exists connections($other)]} {
                    set ys [concat $ys $connections($other)]
                }
            }
        }
    }
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] - $place(route_margin)}]
    set y1 [expr {[lindex $ys end] + $place(route_margin)}]
    if {$net in [dict get $sizes ports]} {
        if {$net in $bottom_ports} {
            set y0 0.0
        } else {
            set y1 $well(top)
        }
    }
    return [list $y0 $y1]
}

proc draw_channel {net} {
    global place
    set x [channel_x $net]
    lassign [channel_extent $net] y0 y1
    paint_box m3 [expr {$x - $place(channel_width) / 2}] $y0 [expr {$x + $place(channel_width) / 2}] $y1
}

proc route_outputs {} {
    draw_channel out_p
    draw_channel out_n
}

proc route_channels {} {
    global connections sizes
    foreach net [lsort -unique [concat [array names connections] [dict get $sizes ports]]] {
        if {$net ni {out_p out_n}} {
            draw_channel $net
        }
    }
}

# a port's label covers its whole channel, so the pin does too
proc label_ports {} {
    global sizes place
    foreach net [dict get $sizes ports] {
        set x [channel_x $net]
        lassign [channel_extent $net] y0 y1
        box values [um [expr {$x - $place(channel_width) / 2}]] [um $y0] \
            [um [expr {$x + $place(channel_width) / 2}]] [um $y1]
        label $net c m3
    }
}

proc draw_correlator {} {
    global cursor extent tap_rows channels place
    set cursor 0.0
    set tap_rows {}
    set extent(left) [expr {[channel_x [lindex $channels 0]] - $place(edge_margin)}]
    set extent(right) [expr {[channel_x [lindex $channels end]] + $place(edge_margin)}]
    plan_correlator
    cellname create correlator
    load correlator

    stack_tap ptap
    draw_mirror
    draw_input_pair
    draw_quad
    draw_reset
    draw_load
    draw_taps
    draw_well
    route_outputs
    route_channels
    label_ports
}

file delete -force $gds_file
if {[catch {
    set sizes [read_sizes $sizes_file]

    # the generator needs a box before its first cell
    box values 0 0 0 0
    draw_correlator
    gds write $gds_file
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
