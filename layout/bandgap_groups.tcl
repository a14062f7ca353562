namespace eval bandgap {
    namespace path {::tcl::mathop ::tcl::mathfunc ::combiner}

    # RULES
    variable ring_margin 0.55    ;# device edge to the centre line of its tap ring
    variable well_margin 0.4     ;# tap ring centre line to the edge of its n-well
    variable island_gap 1.5      ;# diffusion to diffusion between islands of a row
    variable pnp_margin 0.6      ;# PNP array to the centre line of its own ring
    variable stub_width 0.26     ;# metal1 from a terminal to its track

    variable fingers [dict create]
}

# SIZES
# Reads the flat subset of TOML that design/bandgap.toml uses: tables, keys and inline tables.
proc bandgap::read_toml {path} {
    set file [open $path]
    set data [dict create]
    set table {}
    foreach line [split [read $file] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[(.+)\]$} $line - name]} {
            set table [split $name .]
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            dict set data {*}$table $key [toml_value $value]
        }
    }
    close $file
    return $data
}

proc bandgap::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text - inner]} {
        set table [dict create]
        foreach pair [split $inner ,] {
            regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $pair - key value
            dict set table $key [toml_value $value]
        }
        return $table
    }
    return [string trim $text \"]
}

# HELPERS
proc bandgap::bounds {layers} {
    set lefts {}
    set bottoms {}
    set rights {}
    set tops {}
    foreach layer $layers {
        lassign [extent $layer] left bottom right top
        if {$right - $left > 1} {
            lappend lefts $left
            lappend bottoms $bottom
            lappend rights $right
            lappend tops $top
        }
    }
    return [list [min {*}$lefts] [min {*}$bottoms] [max {*}$rights] [max {*}$tops]]
}

proc bandgap::wire {from to width} {
    set half [/ $width 2.0]
    lassign $from x1 y1
    lassign $to x2 y2
    rectangle metal2 [- [min $x1 $x2] $half] [- [min $y1 $y2] $half] [+ [max $x1 $x2] $half] [+ [max $y1 $y2] $half]
}

proc bandgap::grow {area margin} {
    lassign $area left bottom right top
    return [list [- $left $margin] [- $bottom $margin] [+ $right $margin] [+ $top $margin]]
}

# Tap ring of li only, so that metal1 from the devices crosses it anywhere.
proc bandgap::ring {area kind} {
    lassign [center $area] x y
    lassign $area left bottom right top
    box values [round $x] [round $y] [round $x] [round $y]
    if {$kind eq "p"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    tech unlock *
    sky130::guard_ring [* [- $right $left] [magic::i2u 1]] [* [- $top $bottom] [magic::i2u 1]] \
        [dict merge $sky130::ruleset $types]
    tech revert
}

# The same ring drawn on its centre line alone, because guard_ring fills its inside with the
# substrate type, which would wipe out the base wells of the PNPs.
proc bandgap::open_ring {area} {
    box values {*}[lmap value $area {round $value}]
    tech unlock *
    sky130::guard_ring_draw psc psd
    tech revert
}

# mcon and metal1 on a ring corner, returned as a pin that leaves downwards
proc bandgap::ring_pin {net x y} {
    contact $x $y
    set half [/ [grid [dict get $sky130::ruleset contact_size]] 2.0]
    return [list $net $x [- $y $half [grid 0.06]]]
}

# FINGERS
# One finger of each size, gate contact on top; placed by the centre of its left diffusion contact.
proc bandgap::finger {model w l} {
    variable fingers
    set name [string map {. p} bandgap_${model}_w${w}_l${l}]
    if {[dict exists $fingers $name]} {
        return [dict get $fingers $name]
    }
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list \
        w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    set contact [grid [dict get $sky130::ruleset contact_size]]
    set diffusion [expr {[string index $model 0] eq "p" ? "pdiffc" : "ndiffc"}]
    lassign [extent $diffusion] left bottom right top
    set x_left [+ $left [/ $contact 2.0]]
    set x_right [- $right [/ $contact 2.0]]
    set y [/ [+ $bottom $top] 2.0]
    lassign [extent polycont] - gate_bottom - gate_top
    set column_bottom [lindex [extent metal1] 1]
    set overhang [- [lindex [extent [string index $model 0]diff] 2] $x_right]
    set info [dict create cell $name pitch [- $x_right $x_left] origin [list $x_left $y] \
        gate [- [/ [+ $gate_bottom $gate_top] 2.0] $y] bottom [- $column_bottom $y] overhang $overhang]
    dict set fingers $name $info
    return $info
}

# MOS ROW
# An island is {model w l nets gates}: nets of the diffusions left to right, gates between them.
# Fingers of an island share their diffusions; a finger with its gate and both sides on one
# net is a dummy. Gates leave upwards, diffusions downwards, the ring pins at its lower corners.
# The ring taps body, by default vdd in a p row and vss in an n row.
proc bandgap::mos_row {name kind islands {body {}}} {
    variable ring_margin
    variable well_margin
    variable island_gap
    foreach island $islands {
        lassign $island model w l
        finger $model $w $l
    }

    load $name
    box values 0 0 0 0
    set gate_half [+ [/ [grid [dict get $sky130::ruleset contact_size]] 2.0] [grid 0.06]]
    set top {}
    set bottom {}
    set x 0
    foreach island $islands {
        lassign $island model w l nets gates
        set finger [finger $model $w $l]
        set pitch [dict get $finger pitch]
        if {$x != 0} {
            set x [+ $x [dict get $finger overhang]]
        }
        for {set i 0} {$i < [llength $gates]} {incr i} {
            set left [+ $x [* $i $pitch]]
            place [dict get $finger cell] [dict get $finger origin] [list $left 0]
            set gate_x [+ $left [/ $pitch 2.0]]
            set gate_y [dict get $finger gate]
            contact $gate_x $gate_y
            lappend top [list [lindex $gates $i] $gate_x [+ $gate_y $gate_half]]
        }
        for {set i 0} {$i < [llength $nets]} {incr i} {
            lappend bottom [list [lindex $nets $i] [+ $x [* $i $pitch]] [dict get $finger bottom]]
        }
        set x [+ $x [* [llength $gates] $pitch] [dict get $finger overhang] [grid $island_gap]]
    }

    set devices [bounds {pdiff ndiff pdiffc ndiffc poly polycont locali metal1}]
    set centre [grow $devices [grid $ring_margin]]
    ring $centre $kind
    lassign $centre left low right high
    if {$body eq {}} {
        set body [expr {$kind eq "p" ? "vdd" : "vss"}]
    }
    lappend bottom [ring_pin $body $left $low] [ring_pin $body $right $low]
    if {$kind eq "p"} {
        rectangle nwell {*}[grow $centre [grid $well_margin]]
    }
    return [dict create cell $name area [bounds {nwell pdiff ndiff psd nsd locali metal1}] \
        pins [dict create top $top bottom $bottom]]
}

# RESISTOR ARRAY
# units are {top bottom} nets, left to right; the kit draws the array and its tap ring.
proc bandgap::resistor_array {name model w l units} {
    load $name
    box values 0 0 0 0
    set count [llength $units]
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list \
        w $w l $l nx $count guard 1]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    set width [grid $w]
    lassign [extent xpc] left - right
    set pitch [expr {$count > 1 ? ($right - $left - $width) / ($count - 1.0) : 0}]
    lassign [extent metal1 [list $left 0 [+ $left $width] 1000000]] - - - pad_top
    lassign [extent metal1 [list $left -1000000 [+ $left $width] 0]] - pad_bottom
    set top {}
    set bottom {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $units $i] high low
        set x [+ $left [/ $width 2.0] [* $i $pitch]]
        lappend top [list $high $x $pad_top]
        lappend bottom [list $low $x $pad_bottom]
    }

    # ring pins on the lower corners of the kit's ring
    set contact [grid [dict get $sky130::ruleset contact_size]]
    set centre [grow [extent psd] [- [/ $contact 2.0]]]
    lassign $centre left low right
    lappend bottom [ring_pin vss $left $low] [ring_pin vss $right $low]
    return [dict create cell $name area [bounds {psd locali metal1 xpc}] \
        pins [dict create top $top bottom $bottom]]
}

# PNP ARRAY
# Devices of the kit in n by n, the unit device in the centre and the others joined. Bases are
# tied to the collector ring in li; the emitters are joined in metal2 and leave through the top.
proc bandgap::pnp_array {name model ratio unit outer} {
    variable pnp_margin
    set count [expr {round(sqrt($ratio + 1))}]
    if {$count * $count != $ratio + 1 || $count % 2 == 0 || $count < 3} {
        error "the PNP array is n by n with one unit device in the centre, so the ratio must be n * n - 1 for an odd n"
    }
    set unit_index [/ $count 2]
    set last [- $count 1]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list nx $count ny $count]]
    set pitch [grid [dict get $parameters xstep]]
    set instance [sky130::sky130_fd_pr__${model}_draw $parameters]
    select clear
    flatten -doinplace $instance
    box values {*}$combiner::everywhere
    erase labels

    set width [grid 0.28]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set window [list [* $i $pitch] [* $j $pitch] [+ [* $i $pitch] $pitch] [+ [* $j $pitch] $pitch]]
            set emitter($i,$j) [center [extent pdiff $window]]

            # base ring to collector ring, on the left side of each device
            lassign [extent nsd $window] base_left base_bottom - base_top
            set middle [/ [+ $base_bottom $base_top] 2.0]
            rectangle locali [- $base_left [grid 0.4]] [- $middle [grid 0.35]] \
                [+ $base_left [grid 0.1]] [+ $middle [grid 0.35]]
            via {*}$emitter($i,$j) vertical horizontal
        }
    }

    set array [extent psd]
    set centre [grow $array [grid $pnp_margin]]
    open_ring $centre
    lassign $array left bottom right top
    lassign $centre ring_left ring_bottom ring_right ring_top

    # array's collector ring to its own ring, in the middle of each side
    lassign [center $array] x y
    set reach [grid $pnp_margin]
    set half [grid 0.3]
    rectangle locali [- $left $reach] [- $y $half] $left [+ $y $half]
    rectangle locali $right [- $y $half] [+ $right $reach] [+ $y $half]
    rectangle locali [- $x $half] [- $bottom $reach] [+ $x $half] $bottom
    rectangle locali [- $x $half] $top [+ $x $half] [+ $top $reach]

    # Emitter wiring: a column wire on every column and a row wire along the bottom join the outer
    # devices. The centre column is cut at the unit device, which leaves on its right through the
    # gap; the column's upper part joins its left neighbour on the top row.
    set exit [+ $ring_top [grid 0.8]]
    wire $emitter(0,0) $emitter($last,0) $width
    for {set i 0} {$i < $count} {incr i} {
        if {$i == $unit_index} {
            wire $emitter($i,0) $emitter($i,[- $unit_index 1]) $width
            wire $emitter($i,[+ $unit_index 1]) $emitter($i,$last) $width
        } else {
            wire $emitter($i,0) $emitter($i,$last) $width
        }
    }
    wire $emitter([- $unit_index 1],$last) $emitter($unit_index,$last) $width
    wire $emitter(0,$last) [list [lindex $emitter(0,$last) 0] $exit] $width
    lassign $emitter($unit_index,$unit_index) x y
    set unit_x [+ $x [/ $pitch 2.0]]
    wire $emitter($unit_index,$unit_index) [list $unit_x $y] $width
    wire [list $unit_x $y] [list $unit_x $exit] $width
    set top {}
    foreach {net x} [list $outer [lindex $emitter(0,0) 0] $unit $unit_x] {
        via $x $exit vertical horizontal
        lappend top [list $net $x $exit]
    }
    set up [+ [/ [grid [dict get $sky130::ruleset contact_size]] 2.0] [grid 0.06]]
    foreach x [list $ring_left $ring_right] {
        contact $x $ring_top
        lappend top [list vss $x [+ $ring_top $up]]
    }
    set bottom [list [ring_pin vss $ring_left $ring_bottom] [ring_pin vss $ring_right $ring_bottom]]
    return [dict create cell $name area [bounds {psd locali metal1 metal2}] \
        pins [dict create top $top bottom $bottom]]
}

# MIM CAPACITORS
# Units of the kit in a row, each with its own via stacks, joined by the channel below. Both
# plates leave downwards through a via stack on metal1, far enough below the bottom plate that
# the metal3 of the top plate's stack keeps clear of the capacitor.
proc bandgap::mim_row {name device count top bottom} {
    set unit ${name}_unit
    load $unit
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__[dict get $device model]_defaults] [list \
        w [dict get $device w] l [dict get $device l] nx 1 ny 1]]
    sky130::sky130_fd_pr__[dict get $device model]_draw $parameters
    lassign [extent metal3] plate_left plate_bottom plate_right
    set y [- $plate_bottom [grid 1.5]]
    set half [grid 0.3]
    set plates [list $top [extent mimcc] $bottom [extent via3]]
    set unit_pins {}
    foreach {net contact} $plates {
        lassign $contact left low right
        set x [/ [+ $left $right] 2.0]
        rectangle metal4 [- $x $half] [- $y $half] [+ $x $half] $low
        via3 $x $y
        rectangle metal3 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
        via2 $x $y
        rectangle metal2 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
        via $x $y vertical vertical
        lappend unit_pins [list $net $x $y]
    }

    # units 1.2 um apart in metal3, as the kit spaces its own arrays
    set pitch [+ [- $plate_right $plate_left] [grid 1.2]]
    load $name
    box values 0 0 0 0
    set pins {}
    for {set i 0} {$i < $count} {incr i} {
        set dx [* $i $pitch]
        place $unit {0 0} [list $dx 0]
        lappend pins {*}[shifted $unit_pins $dx 0]
    }
    cellname delete $unit
    return [dict create cell $name area [bounds {metal1 metal2 metal3 metal4}] \
        pins [dict create top {} bottom $pins]]
}
