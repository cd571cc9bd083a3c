package require json

set sizes_file [expr {[info exists env(SIZES_FILE)] ? $env(SIZES_FILE) : "build/sky130/sizes.json"}]
set plan_file [file join [file dirname $sizes_file] plan.json]
set gds_file [expr {[info exists env(GDS_FILE)] ? $env(GDS_FILE) : "build/sky130/correlator.gds"}]
set wiring_file [file join [file dirname $gds_file] wiring.json]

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
    channel_gap     0.30
    wide_gap        0.80
    via_pitch       0.60
    tap_half        0.205
    row_gap         0.30
    well_gap        0.40
    well_enclosure  0.18
    pin_stub        1.00
    head_size       0.33
    head_gap        0.21
    poly_overlap    0.08
    cover_margin    0.30
    side_halo       8.00
    edge_margin     0.50
    jump_reach      2.00
    jump_gap        1.00
}

# vertical channels, left to right; nets that share a channel never overlap in height
set channels {vss rf_p lo_p xp out_p {tail vdd} out_n xn lo_n rf_n {ibias rst}}

# the supply's channel is wide, so that the load rows see one supply
array set wide_channels {vdd 2.00}

# tracks inside each array, from its top and from its bottom edge inward, where
# a dash leaves a track empty
array set track_plan {
    mirror      {top {tail} bottom {vss ibias}}
    input       {top {xp - xn} bottom {tail vss}}
    quad        {top {out_p - out_n} bottom {xp - xn vss}}
    reset       {top {} bottom {out_p - out_n}}
    load_cross  {top {} bottom {out_p vdd out_n}}
    load_diode  {top {} bottom {out_p vdd out_n}}
}

# gate rails, nearest first
set rail_order {out_p out_n ibias vss}

# nets whose contact columns carry metal 1 only out to their tracks, so that
# the long columns couple to their neighbours through local interconnect
# alone; never a source, where the local interconnect would degenerate
array set short_columns {
    input   {xp xn}
    quad    {xp xn}
}

# groups whose fingers get a gate contact at both ends
set both_ends {input quad}

# nets routed as matched pairs, with equal spans in every array
set matched_pairs {{out_p out_n} {xp xn} {rf_p rf_n} {lo_p lo_n}}

# channels whose metal 3 alone would hold more than the antenna ratio on their gates
set jumped {rst}

# ports reached from the bottom edge, all others from the top edge
set bottom_ports {vss ibias rf_p rf_n}

proc on_grid {value} {
    global place
    return [expr {round($value / $place(grid)) * $place(grid)}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

# a box given a net is kept for the wiring report
proc paint_box {layer x0 y0 x1 y1 {net {}}} {
    global wiring
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    if {$net ne ""} {
        lappend wiring [list $layer $net [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
    }
}

proc paint_centered {layer x y width height {net {}}} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}] $net
}

proc channel_width {net} {
    global wide_channels place
    if {[info exists wide_channels($net)]} {
        return $wide_channels($net)
    }
    return $place(channel_width)
}

proc channel_x {net} {
    global channels place
    set x 0.0
    set found {}
    set previous 0.0
    foreach slot $channels {
        set width [tcl::mathfunc::max {*}[lmap n $slot {channel_width $n}]]
        if {$x > 0.0} {
            set wide [expr {max($width, $previous) > $place(channel_width)}]
            set x [expr {$x + ($wide ? $place(wide_gap) : $place(channel_gap))}]
        }
        if {$net in $slot} {
            set found [expr {$x + $width / 2}]
        }
        set x [expr {$x + $width}]
        set previous $width
    }
    if {$found eq ""} {
        error "net $net has no channel"
    }
    return [expr {$found - $x / 2}]
}

# via positions across a channel, one for a narrow one
proc channel_vias {net} {
    global place
    set x [channel_x $net]
    set count [expr {max(1, int(([channel_width $net] - $place(channel_width)) / $place(via_pitch)) + 1)}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$x + ($i - ($count - 1) / 2.0) * $place(via_pitch)}]
    }
    return $result
}

# vias

proc draw_mcon {x y} {
    paint_centered mcon $x $y 0.17 0.17
}

proc draw_via1 {x y} {
    paint_centered via1 $x $y 0.26 0.26
}

# m1 below, m3 channel above
proc draw_stack {x y net} {
    draw_via1 $x $y
    paint_centered m2 $x $y 0.38 0.28 $net
    paint_centered via2 $x $y 0.28 0.28
    paint_centered m3 $x $y 0.40 0.34 $net
}

# m2 track below, m3 channel above
proc draw_via2 {x y net} {
    paint_centered via2 $x $y 0.28 0.28
    paint_centered m3 $x $y 0.40 0.34 $net
}

# sizes

proc read_json {path} {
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

# device segments

proc segment_cell {model w l nf {drain_cover 100} {source_cover 100}} {
    global segment_cache
    set key [list $model $w $l $nf $drain_cover $source_cover]
    if {[info exists segment_cache($key)]} {
        return $segment_cache($key)
    }
    set cell [magic::gencell_makecell sky130::$model \
        w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 0 \
        viadrn $drain_cover viasrc $source_cover]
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

# the box of one layer's paint inside an area, relative to a point, or an
# empty list
proc paint_within {layer x0 y0 x1 y1 x y} {
    units microns
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    units default
    if {[llength $bbox] != 4} {
        return {}
    }
    lassign $bbox left bottom right top
    if {$right <= $left || $top <= $bottom} {
        return {}
    }
    return [list [expr {$left - $x}] [expr {$bottom - $y}] [expr {$right - $x}] [expr {$top - $y}]]
}

# a strip along a column or a pad around a contact, found by a thin probe in
# each direction
proc strip_at {layer x y height width} {
    set vertical [paint_within $layer [expr {$x - 0.01}] [expr {$y - $height}] \
        [expr {$x + 0.01}] [expr {$y + $height}] $x $y]
    if {$vertical eq ""} {
        return {}
    }
    set middle [expr {$y + ([lindex $vertical 1] + [lindex $vertical 3]) / 2.0}]
    set horizontal [paint_within $layer [expr {$x - $width}] [expr {$middle - 0.01}] \
        [expr {$x + $width}] [expr {$middle + 0.01}] $x $y]
    return [list [lindex $horizontal 0] [lindex $vertical 1] [lindex $horizontal 2] [lindex $vertical 3]]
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
    if {"top" in $sides} {
        set reach [expr {$top_contact - $diff_top}]
    } else {
        set reach [expr {$diff_bottom - $bottom_contact}]
    }

    # the generator's wiring, for the wiring report; a contact counts as
    # the layers it joins
    set types {li li,ndiffc,pdiffc,polycont,mcon m1 m1,mcon,via1}
    set strips {}
    foreach j {0 1} {
        set x [lindex $columns $j]
        foreach {layer paint} $types {
            set box [strip_at $paint $x $middle [expr {$diff_top - $middle + 0.5}] 0.2]
            dict set strips $j $layer $box
        }
    }
    set paint [dict get $types li]
    set k [lsearch -exact $sides top]
    if {$k >= 0} {
        set pad [strip_at $paint [lindex $gates $k] $top_contact 0.2 0.3]
    } else {
        set k [lsearch -exact $sides bottom]
        set pad [strip_at $paint [lindex $gates $k] $bottom_contact 0.2 0.3]
        lassign $pad a b c d
        set pad [list $a [expr {-$d}] $c [expr {-$b}]]
    }
    load $parent
    return [dict create cell $cell columns $columns gates $gates sides $sides \
        middle $middle half_width [expr {$diff_top - $middle}] reach $reach \
        diff_left $diff_left diff_right $diff_right strips $strips pad $pad \
        poly_bottom [expr {$poly_bottom - $middle}] poly_top [expr {$poly_top - $middle}] \
        top_contact [expr {$top_contact - $middle}] \
        bottom_contact [expr {$bottom_contact - $middle}]]
}

# a box of a net's wiring, moved by dx and dy
proc shifted {layer net box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list $layer $net [on_grid [expr {$x0 + $dx}]] [on_grid [expr {$y0 + $dy}]] \
        [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]]]
}

# a box above its contact, turned over for a contact below
proc mirrored {box sign} {
    lassign $box x0 y0 x1 y1
    if {$sign > 0} {
        return $box
    }
    return [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
}

# array router

proc swap_pairs {nets} {
    global matched_pairs
    foreach pair $matched_pairs {
        set i [lsearch -exact $nets [lindex $pair 0]]
        set j [lsearch -exact $nets [lindex $pair 1]]
        if {$i >= 0 && $j >= 0} {
            lset nets $i [lindex $pair 1]
            lset nets $j [lindex $pair 0]
        }
    }
    return $nets
}

# flip swaps each matched pair, so that alternate rows give the first and
# the second net of a pair the nearer rail
proc ordered {nets flip} {
    global rail_order
    set result {}
    foreach net $rail_order {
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
        set result [swap_pairs $result]
    }
    return $result
}

# track heights from the array's middle, with the plan's matched pairs
# swapped in flipped rows
proc place_tracks {name nets half flip} {
    global track_plan place
    set plan $track_plan($name)
    set tracks {}
    foreach side {top bottom} {
        set order [dict get $plan $side]
        if {$flip} {
            set order [swap_pairs $order]
        }
        set y [expr {$side eq "top" ? $half - $place(track_start) : -$half + $place(track_start)}]
        set step [expr {$side eq "top" ? -$place(track_pitch) : $place(track_pitch)}]
        foreach net $order {
            if {$net in $nets} {
                dict set tracks $net $y
            }
            if {$net in $nets || $net eq "-"} {
                set y [expr {$y + $step}]
            }
        }
    }
    foreach net $nets {
        if {![dict exists $tracks $net]} {
            error "the track plan of $name has no track for $net"
        }
    }
    return $tracks
}

# the outputs' rails keep an empty rail between them
proc rail_gap {previous net} {
    global place
    if {[lsort [list $previous $net]] eq {out_n out_p}} {
        return $place(rail_pitch)
    }
    return 0.0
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

# the generator's via coverage for one kind of column, from the edge that
# holds the tracks of its nets, in percent of the finger width
proc column_cover {name nets w} {
    global short_columns track_plan place
    if {![info exists short_columns($name)]} {
        return 100
    }
    foreach net $nets {
        if {$net ni $short_columns($name)} {
            return 100
        }
    }
    foreach side {top bottom} {
        set order [dict get $track_plan($name) $side]
        if {[lsearch -exact $order [lindex $nets 0]] >= 0} {
            set depth [expr {$place(track_start) + [llength $order] * $place(track_pitch) + $place(cover_margin)}]
            set percent [expr {int(ceil(100.0 * $depth / $w))}]
            # the sign anchors the metal at the top or the bottom end
            if {$side eq "top"} {
                return -$percent
            }
            return +$percent
        }
    }
    return 100
}

proc plan_array {name fingers model w l flip} {
    global place both_ends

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
    set heads {}
    set wiring {}
    set junctions {}
    set edge 0.0
    set top_pad {}
    set bottom_pad {}
    set poly_top 0.0
    set poly_bottom 0.0
    foreach segment $segments {
        set nets [list [lindex $segment 0 2]]
        foreach f $segment {
            lappend nets [lindex $f 3]
        }
        # the generator puts a drain in the first column and alternates
        set drain_nets {}
        set source_nets {}
        foreach net $nets {
            if {[llength $drain_nets] == [llength $source_nets]} {
                lappend drain_nets $net
            } else {
                lappend source_nets $net
            }
        }
        set drain_nets [lsort -unique $drain_nets]
        set source_nets [lsort -unique $source_nets]
        set shape [segment_cell $model $w $l [llength $segment] \
            [column_cover $name $drain_nets $w] [column_cover $name $source_nets $w]]
        set half [dict get $shape half_width]
        set near [expr {$half + [dict get $shape reach]}]
        set far [expr {$near + $place(head_size) + $place(head_gap)}]
        set pads [dict create top $near bottom -$near]
        set poly_top [expr {max($poly_top, [dict get $shape poly_top])}]
        set poly_bottom [expr {min($poly_bottom, [dict get $shape poly_bottom])}]
        set x [expr {$edge - [dict get $shape diff_left]}]
        set edge [expr {$x + [dict get $shape diff_right] + $place(segment_gap)}]
        lappend placed [list [dict get $shape cell] $x [dict get $shape middle]]
        set j 0
        foreach cx [dict get $shape columns] net $nets {
            lappend columns [list [expr {$x + $cx}] $net]
            foreach layer {li m1} {
                set box [dict get $shape strips [expr {$j % 2}] $layer]
                if {$box ne ""} {
                    lappend wiring [concat [expr {[llength $placed] - 1}] [shifted $layer $net $box $cx [dict get $shape middle]]]
                }
            }
            incr j
        }

        # junctions, each inner column shared by the two fingers beside it
        set height [expr {2 * $half}]
        set edges [list [dict get $shape diff_left]]
        foreach gx [dict get $shape gates] {
            lappend edges [expr {$gx - $l / 2}] [expr {$gx + $l / 2}]
        }
        lappend edges [dict get $shape diff_right]
        set shares {}
        foreach {left right} $edges cx [dict get $shape columns] {
            set width [expr {$right - $left}]
            set count [expr {($cx == [lindex [dict get $shape columns] 0] || $cx == [lindex [dict get $shape columns] end]) ? 1 : 2}]
            lappend shares [list [expr {$width * $height / $count}] [expr {2 * ($width + $height) / $count}]]
        }
        foreach f $segment left_share [lrange $shares 0 end-1] right_share [lrange $shares 1 end] {
            lassign $f device - left_net right_net
            if {$device eq "dummy"} {
                continue
            }
            set drain [dict get [device $device] d]
            foreach net [list $left_net $right_net] share [list $left_share $right_share] {
                lappend junctions [concat $device [expr {$net eq $drain ? "drain" : "source"}] $share]
            }
        }

        foreach gx [dict get $shape gates] side [dict get $shape sides] f $segment {
            lassign $f device net
            set sign [expr {$side eq "top" ? 1 : -1}]
            lappend wiring [concat [expr {[llength $placed] - 1}] [shifted li $net [mirrored [dict get $shape pad] $sign] \
                $gx [expr {[dict get $shape middle] + [dict get $pads $side]}]]]
            lappend gates [list [expr {$x + $gx}] $side $net [dict get $pads $side]]
            if {$name in $both_ends && $device ne "dummy"} {
                # the generator contacts short fingers at alternate ends, so the
                # other end gets its own contact beyond the generator's row of them
                set other [expr {$side eq "top" ? "bottom" : "top"}]
                set sign [expr {$other eq "top" ? 1 : -1}]
                lappend gates [list [expr {$x + $gx}] $other $net [expr {$sign * $far}]]
                lappend heads [list [expr {$x + $gx}] $sign $half $far $l $net]
            }
        }
    }
    set shift [expr {-($edge - $place(segment_gap)) / 2.0}]
    set placed [lmap p $placed {lreplace $p 1 1 [expr {[lindex $p 1] + $shift}]}]
    set columns [lmap c $columns {list [expr {[lindex $c 0] + $shift}] [lindex $c 1]}]
    set gates [lmap g $gates {lreplace $g 0 0 [expr {[lindex $g 0] + $shift}]}]
    set heads [lmap h $heads {lreplace $h 0 0 [expr {[lindex $h 0] + $shift}]}]
    foreach g $gates {
        lassign $g - side - pad
        if {$side eq "top"} {
            set top_pad [expr {$top_pad eq "" ? $pad : max($top_pad, $pad)}]
            set poly_top [expr {max($poly_top, $pad + $place(head_size) / 2)}]
        } else {
            set bottom_pad [expr {$bottom_pad eq "" ? $pad : min($bottom_pad, $pad)}]
            set poly_bottom [expr {min($poly_bottom, $pad - $place(head_size) / 2)}]
        }
    }

    # tracks over the diffusion
    set terminal_nets [lsort -unique [lmap c $columns {lindex $c 1}]]
    set tracks [place_tracks $name $terminal_nets $half $flip]
    set last_track [tcl::mathfunc::max {*}[dict values $tracks]]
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
    if {$top_pad eq ""} {
        set top_pad $half
    }
    set y [expr {max($last_track + $place(rail_above_track), $half + $place(rail_beyond_diff), $top_pad)}]
    set top $strip_top
    set previous {}
    foreach net $top_nets {
        set y [expr {$y + [rail_gap $previous $net]}]
        dict set rails top $net $y
        set top [expr {$y + $place(rail_reach)}]
        set y [expr {$y + $place(rail_pitch)}]
        set previous $net
    }
    set y -$half
    if {$bottom_pad ne ""} {
        set y [expr {min(-$half - $place(rail_beyond_diff), $bottom_pad)}]
    }
    set bottom [expr {min(-$half, $poly_bottom)}]
    set previous {}
    foreach net $bottom_nets {
        set y [expr {$y - [rail_gap $previous $net]}]
        dict set rails bottom $net $y
        set bottom [expr {$y - $place(rail_reach)}]
        set y [expr {$y - $place(rail_pitch)}]
        set previous $net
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
        gates $gates heads $heads half $half tracks $tracks rails $rails spans $spans \
        wiring $wiring junctions $junctions \
        strip_top $strip_top top $top bottom $bottom left $left right $right]
}

proc draw_array {plan y0} {
    global place connections wiring junctions
    foreach r [dict get $plan wiring] {
        lassign [lindex [dict get $plan placed] [lindex $r 0]] - x middle
        lappend wiring [shifted {*}[lrange $r 1 2] [lrange $r 3 6] [on_grid $x] [on_grid [expr {$y0 - $middle}]]]
    }
    lappend junctions {*}[dict get $plan junctions]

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
                [expr {$x + 0.115}] [expr {$y0 + $track_y + $place(strip_reach)}] $net
        }
        paint_centered m1 $x [expr {$y0 + $track_y}] 0.26 0.36 $net
        draw_via1 $x [expr {$y0 + $track_y}]
    }

    # tracks
    dict for {net track_y} $tracks {
        lassign [dict get $spans [list track $net]] x0 x1
        paint_box m2 [expr {$x0 - $place(route_margin)}] [expr {$y0 + $track_y - $place(track_width) / 2}] \
            [expr {$x1 + $place(route_margin)}] [expr {$y0 + $track_y + $place(track_width) / 2}] $net
        foreach x [channel_vias $net] {
            draw_via2 $x [expr {$y0 + $track_y}] $net
        }
        lappend connections($net) [expr {$y0 + $track_y}]
    }

    # far gate contacts
    foreach h [dict get $plan heads] {
        lassign $h x sign half far length net
        set poly_start [expr {$y0 + $sign * ($half + $place(poly_overlap))}]
        set center [expr {$y0 + $sign * $far}]
        paint_box poly [expr {$x - $length / 2}] [expr {min($poly_start, $center)}] \
            [expr {$x + $length / 2}] [expr {max($poly_start, $center)}]
        paint_centered poly $x $center $place(head_size) $place(head_size)
        paint_centered pc $x $center 0.17 0.17
        paint_centered li $x $center $place(head_size) 0.17 $net
    }

    # gate columns
    foreach g [dict get $plan gates] {
        lassign $g x side net pad
        set rail_y [dict get $rails $side $net]
        paint_box li [expr {$x - 0.085}] [expr {$y0 + min($pad, $rail_y) - 0.085}] \
            [expr {$x + 0.085}] [expr {$y0 + max($pad, $rail_y) + 0.085}] $net
        draw_mcon $x [expr {$y0 + $rail_y}]
    }

    # gate rails
    dict for {side nets} $rails {
        dict for {net rail_y} $nets {
            lassign [dict get $spans [list $side $net]] x0 x1
            paint_box m1 [expr {$x0 - $place(route_margin)}] [expr {$y0 + $rail_y - $place(rail_width) / 2}] \
                [expr {$x1 + $place(route_margin)}] [expr {$y0 + $rail_y + $place(rail_width) / 2}] $net
            foreach x [channel_vias $net] {
                draw_stack $x [expr {$y0 + $rail_y}] $net
            }
            lappend connections($net) [expr {$y0 + $rail_y}]
        }
    }
}

# layout plan

proc plan_group {name fingers device flip} {
    set group [group_of $device]
    return [plan_array $name $fingers [dict get $group model] [dict get $group w] [dict get $group l] $flip]
}

# the track order of each row group's first row, swapped in every second row
array set first_flip {
    mirror_diode 0
    mirror       0
    input        0
    quad         0
    reset        1
    load_cross   0
    load_diode   1
}

proc plan_correlator {} {
    global layout rows first_flip
    set rows {}
    foreach row [dict get $layout rows] {
        set name [dict get $row group]
        set fingers [dict get $row fingers]
        set device [lindex [lsearch -inline -not -exact -index 0 $fingers dummy] 0]
        set flip [expr {$first_flip($name) ^ ([dict get $row index] % 2)}]
        set drawn [plan_group [dict get $row array] $fingers $device $flip]
        lappend rows [list $name [dict get $row index] [dict get $row polarity] $drawn]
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

# the plan stacks the p-well rows first and the n-well rows above them, each row on its own tap row
proc draw_rows {} {
    global rows place cursor well row_report
    stack_tap ptap
    set in_well 0
    foreach row $rows {
        lassign $row name index polarity drawn
        if {$polarity eq "pmos" && !$in_well} {
            set well(bottom) [expr {$cursor + $place(well_gap)}]
            set cursor [expr {$well(bottom) + $place(well_enclosure)}]
            stack_tap ntap
            set in_well 1
        } elseif {$polarity ne "pmos" && $in_well} {
            error "the plan stacks the $name row above the n-well rows"
        }
        stack_array $drawn
        stack_tap [expr {$in_well ? "ntap" : "ptap"}]
        lappend row_report [list $name $index [dict get $drawn span] [expr {[dict get $drawn top] - [dict get $drawn bottom]}]]
    }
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
    paint_box li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}] $net
    paint_box mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_box m1 [expr {$x0 + 0.06}] [expr {$y - 0.145}] [expr {$x1 - 0.06}] [expr {$y + 0.145}] $net
    foreach x [channel_vias $net] {
        draw_stack $x $y $net
    }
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

# a jumped channel is broken on metal 3 just beyond its lowest connection and bridged on metal 4,
# so that its gates see only the short lower piece while metal 3 is etched
proc draw_channel {net} {
    global jumped place
    set x [channel_x $net]
    set half [expr {[channel_width $net] / 2}]
    lassign [channel_extent $net] y0 y1
    if {$net ni $jumped} {
        paint_box m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 $net
        return
    }
    set break [expr {$y0 + $place(jump_reach)}]
    set resume [expr {$break + $place(jump_gap)}]
    paint_box m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $break $net
    paint_box m3 [expr {$x - $half}] $resume [expr {$x + $half}] $y1 $net
    paint_box m4 [expr {$x - $half}] [expr {$break - 0.4}] [expr {$x + $half}] [expr {$resume + 0.4}]
    foreach y [list [expr {$break - 0.2}] [expr {$resume + 0.2}]] {
        paint_centered via3 $x $y 0.32 0.32
    }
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

# a port's label covers its whole channel, or a jumped channel's upper piece, so the pin does too
proc label_ports {} {
    global sizes place jumped
    foreach net [dict get $sizes ports] {
        set x [channel_x $net]
        set half [expr {[channel_width $net] / 2}]
        lassign [channel_extent $net] y0 y1
        if {$net in $jumped} {
            set y0 [expr {$y0 + $place(jump_reach) + $place(jump_gap)}]
        }
        box values [um [expr {$x - $half}]] [um $y0] [um [expr {$x + $half}]] [um $y1]
        label $net c m3
    }
}

# wiring report

# merged intervals of each net along one band, from boxes given as
# {net low high}
proc merged {spans} {
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        if {[dict exists $result $net]} {
            set last [lindex [dict get $result $net] end]
            if {$low <= [lindex $last 1]} {
                set intervals [dict get $result $net]
                lset intervals end 1 [expr {max([lindex $last 1], $high)}]
                dict set result $net $intervals
                continue
            }
        }
        dict lappend result $net [list $low $high]
    }
    return $result
}

proc covered {intervals} {
    set total 0.0
    foreach interval $intervals {
        set total [expr {$total + [lindex $interval 1] - [lindex $interval 0]}]
    }
    return $total
}

proc overlap {first second} {
    set total 0.0
    foreach a $first {
        foreach b $second {
            set low [expr {max([lindex $a 0], [lindex $b 0])}]
            set high [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$high > $low} {
                set total [expr {$total + $high - $low}]
            }
        }
    }
    return $total
}

# cuts one layer's boxes {net x0 y0 x1 y1} into bands between successive
# heights, each with the merged intervals of every net across it
proc bands {boxes} {
    set heights [lsort -real -unique [concat [lmap b $boxes {lindex $b 2}] [lmap b $boxes {lindex $b 4}]]]
    set result {}
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        set spans {}
        foreach b $boxes {
            lassign $b net x0 y0 x1 y1
            if {$y0 <= $low && $y1 >= $high} {
                lappend spans [list $net $x0 $x1]
            }
        }
        lappend result [list $low $high [merged $spans]]
    }
    return $result
}

# area and perimeter of each net on one layer, and the facing lengths of
# different nets across one direction, from the same bands
proc measure_layer {boxes layer measures_name couplings_name} {
    global place
    upvar $measures_name measures $couplings_name couplings
    set previous {}
    set nets [lsort -unique [lmap b $boxes {lindex $b 0}]]
    foreach band [concat [bands $boxes] [list {0 0 {}}]] {
        lassign $band low high intervals
        set height [expr {$high - $low}]
        foreach net $nets {
            set here [expr {[dict exists $intervals $net] ? [dict get $intervals $net] : {}}]
            set before [expr {[dict exists $previous $net] ? [dict get $previous $net] : {}}]
            if {![dict exists $measures $net $layer]} {
                dict set measures $net $layer [dict create area 0.0 perimeter 0.0]
            }
            set area [expr {[covered $here] * $height}]
            set edges [expr {2 * [llength $here] * $height + [covered $here] + [covered $before] - 2 * [overlap $here $before]}]
            dict set measures $net $layer area [expr {[dict get $measures $net $layer area] + $area}]
            dict set measures $net $layer perimeter [expr {[dict get $measures $net $layer perimeter] + $edges}]
        }
        set previous $intervals
        if {$height <= 0} {
            continue
        }
        set spans {}
        dict for {net list} $intervals {
            foreach interval $list {
                lappend spans [concat $net $interval]
            }
        }
        set spans [lsort -real -index 1 $spans]
        foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
            set spacing [on_grid [expr {[lindex $b 1] - [lindex $a 2]}]]
            if {[lindex $a 0] ne [lindex $b 0] && $spacing > 0 && $spacing <= $place(side_halo)} {
                set key [list [lsort [list [lindex $a 0] [lindex $b 0]]] $layer $spacing]
                if {![dict exists $couplings $key]} {
                    dict set couplings $key 0.0
                }
                dict set couplings $key [expr {[dict get $couplings $key] + $height}]
            }
        }
    }
}

proc number {value} {
    set text [format %.6f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "" || $text eq "-" ? 0 : $text}]
}

# nets' area and perimeter by layer, the facing lengths of different nets
# within the extraction's side halo, and each device's junctions as Magic
# splits a column between the fingers beside it
proc write_wiring {path} {
    global wiring junctions row_report
    set layers {li m1 m2 m3}
    set measures {}
    set couplings {}
    foreach layer $layers {
        set boxes {}
        set turned {}
        foreach r $wiring {
            lassign $r l net x0 y0 x1 y1
            if {$l eq $layer} {
                lappend boxes [list $net $x0 $y0 $x1 $y1]
                lappend turned [list $net $y0 $x0 $y1 $x1]
            }
        }
        measure_layer $boxes $layer measures couplings

        # the boxes turned over give the couplings across the other direction
        set repeated {}
        measure_layer $turned $layer repeated couplings
    }

    set devices {}
    foreach j $junctions {
        lassign $j device kind area perimeter
        if {![dict exists $devices $device]} {
            dict set devices $device [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set keys [expr {$kind eq "drain" ? {ad pd} : {as ps}}]
        foreach key $keys value [list $area $perimeter] {
            dict set devices $device $key [expr {[dict get $devices $device $key] + $value}]
        }
    }

    set lines {}
    foreach net [lsort [dict keys $measures]] {
        set entries {}
        foreach layer $layers {
            if {![dict exists $measures $net $layer]} {
                continue
            }
            set m [dict get $measures $net $layer]
            if {[dict get $m area] > 0} {
                lappend entries [format {"%s": {"area": %s, "perimeter": %s}} $layer \
                    [number [dict get $m area]] [number [dict get $m perimeter]]]
            }
        }
        lappend lines [format {    "%s": {%s}} $net [join $entries {, }]]
    }
    set text "{\n  \"nets\": {\n[join $lines ",\n"]\n  },\n  \"couplings\": \[\n"
    set lines {}
    foreach key [lsort [dict keys $couplings]] {
        lassign $key pair layer spacing
        lappend lines [format {    {"nets": ["%s", "%s"], "layer": "%s", "length": %s, "spacing": %s}} \
            {*}$pair $layer [number [dict get $couplings $key]] [number $spacing]]
    }
    append text "[join $lines ",\n"]\n  \],\n  \"devices\": {\n"
    set lines {}
    foreach device [lsort [dict keys $devices]] {
        set d [dict get $devices $device]
        lappend lines [format {    "%s": {"ad": %s, "as": %s, "pd": %s, "ps": %s}} $device \
            [number [dict get $d ad]] [number [dict get $d as]] [number [dict get $d pd]] [number [dict get $d ps]]]
    }
    append text "[join $lines ",\n"]\n  },\n  \"rows\": \[\n"
    set lines {}
    foreach r $row_report {
        lassign $r name index span height
        lappend lines [format {    {"group": "%s", "index": %d, "span": %s, "height": %s}} $name $index [number $span] [number $height]]
    }
    append text "[join $lines ",\n"]\n  \]\n}\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc draw_correlator {} {
    global cursor extent tap_rows channels place
    set cursor 0.0
    set tap_rows {}
    set extent(left) [expr {[channel_x [lindex $channels 0 0]] - $place(edge_margin)}]
    set extent(right) [expr {[channel_x [lindex $channels end 0]] + $place(edge_margin)}]
    plan_correlator
    cellname create correlator
    load correlator

    draw_rows
    draw_taps
    draw_well
    route_outputs
    route_channels
    label_ports
}

file delete -force $gds_file $wiring_file
set wiring {}
set junctions {}
set row_report {}
if {[catch {
    set sizes [read_json $sizes_file]
    set layout [read_json $plan_file]

    # the generator needs a box before its first cell
    box values 0 0 0 0
    draw_correlator
    gds write $gds_file
    write_wiring $wiring_file
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
