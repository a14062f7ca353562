namespace eval bandgap {
    # TRACKS
    variable track_pitch 0.5     ;# metal2 tracks of a channel
    variable track_offset 0.6    ;# group edge to its first track
    variable track_width 0.28
    variable track_extension 0.23 ;# metal2 past the last via, enough for via2
    variable track_gap 0.3       ;# metal2 between two nets on one track
    variable channel_end 0.9     ;# last track to the next group
    variable group_gap 2.0       ;# groups with no channel between them

    # BUS
    # Each stack has its columns over its own inner edge, so that no track of one stack runs
    # into the other; nets of both stacks are bridged in metal4.
    variable column_pitch 0.8    ;# metal3 columns
    variable column_width 0.38
    variable column_inset 1.0    ;# stack edge to its first column
    variable stack_gap 2.0       ;# between the two stacks
    variable bridge_pitch 1.0
    variable shielded {da g1}    ;# the amplifier's high-impedance first stage

    variable spans [dict create]
}

# VIAS
proc bandgap::via2 {x y} {
    set half [grid 0.14]
    rectangle via2 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc bandgap::via3 {x y} {
    set half [grid 0.16]
    rectangle via3 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    set pad [grid 0.165]
    rectangle metal4 [- $x $pad] [- $y $pad] [+ $x $pad] [+ $y $pad]
}

# CHANNELS
# Left-edge assignment: every net gets one track from its leftmost to its rightmost pin, or to
# its column; nets whose spans do not meet share a track.
proc bandgap::assign {pins columns} {
    variable track_extension
    variable track_gap
    set gap [+ [* 2 [grid $track_extension]] [grid $track_gap]]
    set places [dict create]
    foreach pin $pins {
        lassign $pin net x
        dict lappend places $net $x
    }
    set intervals {}
    dict for {net xs} $places {
        if {[dict exists $columns $net]} {
            lappend xs [dict get $columns $net]
        }
        lappend intervals [list [min {*}$xs] [max {*}$xs] $net]
    }
    set ends {}
    set tracks [dict create]
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $gap > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set tracks $net [list $index $low $high]
    }
    return $tracks
}

proc bandgap::channel_height {tracks} {
    variable track_pitch
    variable track_offset
    variable channel_end
    variable group_gap
    set count 0
    dict for {net track} $tracks {
        set count [max $count [+ [lindex $track 0] 1]]
    }
    if {$count == 0} {
        return [grid [/ $group_gap 2.0]]
    }
    return [grid [+ $track_offset [* [- $count 1] $track_pitch] $channel_end]]
}

# pins leave the group edge at y in direction (1 up, -1 down)
proc bandgap::channel {pins edge direction columns} {
    variable track_pitch
    variable track_offset
    variable track_width
    variable track_extension
    variable stub_width
    variable spans
    set tracks [assign $pins $columns]
    set reach [+ [grid [/ $combiner::via_side 2.0]] [grid $combiner::via_extension]]
    set half [/ [grid $stub_width] 2.0]
    set overlap [grid 0.1]
    foreach net [dict keys $tracks] {
        set y($net) [+ $edge [* $direction [grid [+ $track_offset [* [lindex [dict get $tracks $net] 0] $track_pitch]]]]]
    }
    foreach pin $pins {
        lassign $pin net x from
        set to $y($net)
        if {$direction > 0} {
            rectangle metal1 [- $x $half] [- $from $overlap] [+ $x $half] [+ $to $reach]
        } else {
            rectangle metal1 [- $x $half] [- $to $reach] [+ $x $half] [+ $from $overlap]
        }
        via $x $to vertical horizontal
    }
    set extension [grid $track_extension]
    set track_half [/ [grid $track_width] 2.0]
    dict for {net track} $tracks {
        lassign $track - low high
        rectangle metal2 [- $low $extension] [- $y($net) $track_half] [+ $high $extension] [+ $y($net) $track_half]
        if {[dict exists $columns $net]} {
            via2 [dict get $columns $net] $y($net)
            dict lappend spans [list $net [dict get $columns $net]] $y($net)
        }
    }
    return [channel_height $tracks]
}

proc bandgap::shifted {pins dx dy} {
    return [lmap pin $pins {
        lassign $pin net x y
        list $net [+ $x $dx] [+ $y $dy]
    }]
}

# STACKS
# Groups from the bottom up, aligned on their left or right edge at x, each with a channel
# below and above; returns the top of the stack.
proc bandgap::stack {groups x side columns} {
    set cursor 0
    foreach group $groups {
        lassign [dict get $group area] left bottom right top
        set dx [expr {$side eq "right" ? $x - $right : $x - $left}]
        set below [shifted [dict get $group pins bottom] $dx 0]
        set dy [- [+ $cursor [channel_height [assign $below $columns]]] $bottom]
        place [dict get $group cell] {0 0} [list $dx $dy]
        channel [shifted $below 0 $dy] [+ $bottom $dy] -1 $columns
        set cursor [+ $top $dy [channel [shifted [dict get $group pins top] $dx $dy] [+ $top $dy] 1 $columns]]
        puts [format "group %-28s %7.2f x %6.2f um, top at %7.2f um" [dict get $group cell] \
            [magic::i2u [- $right $left]] [magic::i2u [- $top $bottom]] [magic::i2u $cursor]]
    }
    return $cursor
}

# Groups side by side in one cell, bottoms aligned, left to right. The row is stacked as one
# group, so the pins of a lower group reach the channel above the row in metal1.
proc bandgap::beside {name groups} {
    variable group_gap
    load $name
    box values 0 0 0 0
    set x 0
    set top {}
    set bottom {}
    set highest 0
    foreach group $groups {
        lassign [dict get $group area] left low right high
        set dx [- $x $left]
        set dy [- $low]
        place [dict get $group cell] {0 0} [list $dx $dy]
        foreach edge {top bottom} {
            lappend $edge {*}[shifted [dict get $group pins $edge] $dx $dy]
        }
        set x [+ $right $dx [grid $group_gap]]
        set highest [max $highest [+ $high $dy]]
        cellname delete [dict get $group cell]
    }
    set area [list 0 0 [- $x [grid $group_gap]] $highest]
    return [dict create cell $name area $area pins [dict create top $top bottom $bottom]]
}

# Nets of each stack that need a column: on more than one channel, in both stacks, or a port.
proc bandgap::column_nets {stacks ports} {
    foreach {side groups} $stacks {
        set channels($side) [dict create]
        foreach group $groups {
            foreach edge {top bottom} {
                foreach net [lsort -unique [lmap pin [dict get $group pins $edge] {lindex $pin 0}]] {
                    dict incr channels($side) $net
                }
            }
        }
    }
    set found [dict create]
    foreach {side groups} $stacks {
        set other [expr {$side eq "left" ? "right" : "left"}]
        dict for {net count} $channels($side) {
            if {$count > 1 || [dict exists $channels($other) $net] || $net in $ports} {
                dict lappend found $side $net
            }
        }
    }
    return $found
}

# COLUMNS
# Columns from x on, one pitch apart in direction (1 right, -1 left). The shielded nets take the
# innermost columns and vss the next, so that no column of the start-up runs beside them, and
# their tracks come first in the right stack's channels, because tracks are assigned from the left.
proc bandgap::columns {x direction nets} {
    variable column_pitch
    variable shielded
    set first [lmap net [concat $shielded vss] {expr {$net in $nets ? $net : [continue]}}]
    set found [dict create]
    foreach net [concat $first [lsort [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]] {
        dict set found $net $x
        set x [+ $x [* $direction [grid $column_pitch]]]
    }
    return $found
}

proc bandgap::clear_of {y others pitch} {
    foreach other $others {
        if {abs($other - $y) < $pitch} {
            return 0
        }
    }
    return 1
}

# Metal3 columns over their vias. A net in both buses gets a metal4 bridge where its two columns
# overlap, clear of the other bridges.
proc bandgap::draw_columns {left right} {
    variable spans
    variable column_width
    variable bridge_pitch
    set pitch [grid $bridge_pitch]
    set bridges {}
    foreach net [lsort [dict keys $left]] {
        if {![dict exists $right $net]} continue
        set from [dict get $left $net]
        set to [dict get $right $net]
        set low [max [min {*}[dict get $spans [list $net $from]]] [min {*}[dict get $spans [list $net $to]]]]
        set y $low
        while {![clear_of $y $bridges $pitch]} {
            set y [+ $y $pitch]
        }
        lappend bridges $y
        foreach x [list $from $to] {
            via3 $x $y
            dict lappend spans [list $net $x] $y
        }
        set half [grid 0.165]
        rectangle metal4 [- $from $half] [- $y $half] [+ $to $half] [+ $y $half]
    }

    # a column with one via is still long enough for the metal3 area rule
    set half [/ [grid $column_width] 2.0]
    set reach [grid 0.4]
    set areas [dict create]
    dict for {key ys} $spans {
        lassign $key net x
        set area [list [- $x $half] [- [min {*}$ys] $reach] [+ $x $half] [+ [max {*}$ys] $reach]]
        rectangle metal3 {*}$area
        dict set areas $net $area
    }
    return $areas
}
