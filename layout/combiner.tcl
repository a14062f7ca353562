namespace eval combiner {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # RULES
    variable via_side 0.26       ;# via1 as magic draws it, cut with enclosure
    variable via_extension 0.05  ;# metal past via1 along its wire

    variable everywhere {-1000000 -1000000 1000000 1000000}  ;# internal units
    variable placed 0
}

# HELPERS
proc combiner::grid {um} {
    return [expr {round($um / [magic::i2u 1])}]
}

proc combiner::rectangle {layer left bottom right top} {
    box values [round $left] [round $bottom] [round $right] [round $top]
    paint $layer
}

proc combiner::extent {layer {area {}}} {
    variable everywhere
    if {$area eq {}} {set area $everywhere}
    select clear
    box values {*}$area
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc combiner::center {area} {
    lassign $area left bottom right top
    return [list [/ [+ $left $right] 2.0] [/ [+ $bottom $top] 2.0]]
}

# The cell is placed with its point child on the point parent, then flattened.
proc combiner::place {cell child parent {orientation 0}} {
    variable placed
    box values 0 0 0 0
    getcell $cell $orientation child {*}[lmap value $child {round $value}] \
        parent {*}[lmap value $parent {round $value}]
    identify placed[incr placed]
    flatten -doinplace placed$placed
}

# area of a cell placed a quarter turn clockwise with its origin on (x, y)
proc combiner::turned {area x y} {
    lassign $area left bottom right top
    return [list [+ $bottom $x] [- $y $right] [+ $top $x] [- $y $left]]
}

proc combiner::via {x y metal1_along metal2_along} {
    variable via_side
    variable via_extension
    set half [grid [/ $via_side 2.0]]
    set extra [grid $via_extension]
    rectangle via1 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    foreach {layer along} [list metal1 $metal1_along metal2 $metal2_along] {
        if {$along eq "horizontal"} {
            rectangle $layer [- $x $half $extra] [- $y $half] [+ $x $half $extra] [+ $y $half]
        } else {
            rectangle $layer [- $x $half] [- $y $half $extra] [+ $x $half] [+ $y $half $extra]
        }
    }
}

# The metal1 of a gate contact is stretched along the gate, not across it, because across it
# it comes within 0.14 um of the source metal at L 0.5.
proc combiner::contact {x y} {
    set half [/ [grid [dict get $sky130::ruleset contact_size]] 2.0]
    box values [round [- $x $half]] [round [- $y $half]] [round [+ $x $half]] [round [+ $y $half]]
    sky130::mcon_draw vert
}

proc combiner::pin {name index layer area} {
    box values {*}[lmap value $area {round $value}]
    label $name c $layer
    port make $index
}

# COMBINER
proc combiner::draw {cell sizes} {
    variable via_side
    variable via_extension
    units internal
    snap internal
    drc off

    set device [dict get $sizes device]
    set load [dict get $sizes load]
    set fingers [dict get $device fingers]
    set gates [+ [* 2 $fingers] 2]
    set rules $sky130::ruleset
    set contact [grid [dict get $rules contact_size]]
    set half_contact [/ $contact 2.0]
    set half_via [grid [/ $via_side 2.0]]
    set via_reach [+ $half_via [grid $via_extension]]

    # finger cells, gate contacts on the side of their track
    foreach {kind top bottom} {dummy 1 1 a 1 0 b 0 1} {
        load ${cell}_$kind
        set parameters [dict merge [sky130::sky130_fd_pr__[dict get $device model]_defaults] [list \
            w [/ [double [dict get $device w]] $fingers] l [dict get $device l] nf 1 guard 0 \
            topc $top botc $bottom viagate 0]]
        sky130::sky130_fd_pr__[dict get $device model]_draw $parameters
        set contacts [extent ndiffc]
        set origin($kind) [center $contacts]
        if {$kind eq "dummy"} {
            lassign $origin(dummy) x y
            set pitch [- [lindex $contacts 2] [lindex $contacts 0] $contact]
            set diffusion_reach [- [lindex [extent ndiff] 2] $x [/ $pitch 2.0]]
            lassign [extent metal1] left - right
            set strip [/ [- $right $left $pitch] 2.0]
            set poly_reach [- [lindex [extent poly] 3] $y]
            lassign [extent polycont] - low - high
            set gate_contact [/ [- $high $low $contact] 2.0]
        }
    }

    # tap ring, spaced from the row as the kit spaces its own
    set ring_x [+ [* [/ $gates 2.0] $pitch] $diffusion_reach [grid [dict get $rules diff_spacing]] \
        [grid [dict get $rules diff_surround]] $half_contact]
    set ring_y [+ $poly_reach [grid [dict get $rules diff_gate_space]] \
        [grid [dict get $rules diff_surround]] $half_contact]
    load ${cell}_ring
    box values 0 0 0 0
    tech unlock *
    sky130::guard_ring [* 2 $ring_x [magic::i2u 1]] [* 2 $ring_y [magic::i2u 1]] [dict merge $rules {
        plus_diff_type psd plus_contact_type psc sub_type psub viagb 100 viagt 100}]
    tech revert

    # load string, upright segments side by side in its own ring
    set segments [dict get $load segments]
    load ${cell}_load
    set parameters [dict merge [sky130::sky130_fd_pr__[dict get $load model]_defaults] [list \
        w [dict get $load w] l [dict get $load segment_l] nx $segments guard 1 viagl 100 viagr 100]]
    sky130::sky130_fd_pr__[dict get $load model]_draw $parameters
    lassign [extent xpolycontact] left bottom right top
    set segment_width [grid [dict get $load w]]
    set segment_pitch [expr {$segments > 1 ? ($right - $left - $segment_width) / ($segments - 1.0) : 0}]
    lassign [extent xpolycontact [list $left 0 [+ $left $segment_width] $top]] - low - high
    set head [- $high $low]
    set end(top) [list [- $top $head] $top]
    set end(bottom) [list $bottom [+ $bottom $head]]
    foreach side {top bottom} {
        for {set k 0} {$k < $segments} {incr k} {
            set from [+ $left [* $k $segment_pitch]]
            set pad($k,$side) [list $from [lindex $end($side) 0] [+ $from $segment_width] [lindex $end($side) 1]]
        }
    }

    # series links, out on the first segment and vdd on the last
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        rectangle metal1 {*}[lrange $pad($k,$side) 0 1] {*}[lrange $pad([+ $k 1],$side) 2 3]
    }
    set supply_pad $pad([- $segments 1],[expr {($segments - 1) % 2 ? "top" : "bottom"}])
    set out_pad $pad(0,top)
    set load_left [lindex [extent psd] 0]

    # DEVICE ROW
    load $cell
    for {set i 0} {$i < $gates} {incr i} {
        set x [* [- $i [/ [- $gates 1] 2.0]] $pitch]
        set order [% [- $i 1] 4]
        if {$i == 0 || $i == $gates - 1} {
            set kind dummy
        } elseif {$order == 0 || $order == 3} {
            set kind a
        } else {
            set kind b
        }
        set gate($i) [list $x $kind]
        place ${cell}_$kind $origin($kind) [list $x 0]
    }
    place ${cell}_ring {0 0} {0 0}

    # sources to the ring, drains to out
    for {set j 0} {$j <= $gates} {incr j} {
        set x [* [- $j [/ $gates 2.0]] $pitch]
        if {$j == 0 || $j == $gates || $j % 2} {
            rectangle metal1 [- $x $strip] [- $ring_y] [+ $x $strip] $ring_y
        } else {
            via $x 0 vertical horizontal
            lappend drains $x
        }
    }

    # gates a above, b below, dummies to vss
    foreach i [lsort -integer [array names gate]] {
        lassign $gate($i) x kind
        switch $kind {
            dummy {
                foreach y [list $gate_contact [- $gate_contact]] {
                    contact $x $y
                    rectangle metal1 [- $x [/ $pitch 2.0] $strip] [- $y $strip] [+ $x [/ $pitch 2.0] $strip] [+ $y $strip]
                }
            }
            a {
                contact $x $gate_contact
                via $x $gate_contact vertical horizontal
            }
            b {
                contact $x [- $gate_contact]
                via $x [- $gate_contact] vertical horizontal
            }
        }
    }
    set track_end [+ [lindex $gate([- $gates 2]) 0] $via_reach]
    foreach {name y} [list a $gate_contact b [- $gate_contact]] {
        set track($name) [list [- 0 $ring_x $half_contact] [- $y $half_via] $track_end [+ $y $half_via]]
        rectangle metal2 {*}$track($name)
    }

    # LOAD
    # The load ring shares the bottom side of the device ring, and out drops just past its right side.
    set out_reach [+ $ring_x $half_contact [grid [dict get $rules mmetal_spacing]] $half_via]
    set load_x [- $out_reach [lindex [center $out_pad] 1]]
    set load_y [+ [- $ring_y] $load_left $half_contact]
    place ${cell}_load {0 0} [list $load_x $load_y] 90
    set supply [turned $supply_pad $load_x $load_y]
    lassign [center [turned $out_pad $load_x $load_y]] out_x out_y
    set track(out) [list [- [lindex $drains 0] $via_reach] [- $half_via] [+ $out_x $half_via] $half_via]
    rectangle metal2 {*}$track(out)
    rectangle metal2 [- $out_x $half_via] $out_y [+ $out_x $half_via] $half_via
    via $out_x $out_y vertical vertical

    # PORTS
    pin a 1 metal2 $track(a)
    pin b 2 metal2 $track(b)
    pin out 3 metal2 $track(out)
    pin vdd 4 metal1 $supply
    pin vss 5 metal1 [list [- $half_contact] [- $ring_y $half_contact] $half_contact [+ $ring_y $half_contact]]

    foreach part {dummy a b ring load} {
        cellname delete ${cell}_$part
    }
}

# Any error ends magic with exit 1, because magic would otherwise go on and exit 0 without a GDS.
proc combiner::generate {cell} {
    if {[catch {
        if {![file exists sizes.tcl]} {
            error "no sizes.tcl in [pwd]; `make build/layout/sizes.tcl` or `make layout` writes it into build/layout"
        }
        source sizes.tcl
        combiner::draw $cell [dict get $sizes $cell]
        gds write $cell
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
