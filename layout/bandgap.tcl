set here [file dirname [info script]]
source [file join $here combiner.tcl]
source [file join $here bandgap_groups.tcl]
source [file join $here bandgap_route.tcl]

namespace eval bandgap {
    variable ports {vdd vss vr vxr vor pbias hold}
}

# HELPERS
# units of a series string, top net first, turned so that each shares an end with the one before
proc bandgap::string_units {nodes} {
    set units {}
    for {set i 0} {$i < [llength $nodes] - 1} {incr i} {
        set near [lindex $nodes $i]
        set far [lindex $nodes [+ $i 1]]
        lappend units [expr {$i % 2 ? [list $near $far] : [list $far $near]}]
    }
    return $units
}

proc bandgap::nodes {from prefix count to} {
    set nodes [list $from]
    for {set i 1} {$i < $count} {incr i} {
        lappend nodes ${prefix}_$i
    }
    return [lappend nodes $to]
}

proc bandgap::island {device nets gates} {
    return [list [dict get $device model] [dict get $device w] [dict get $device l] $nets $gates]
}

proc bandgap::finger_count {device} {
    if {[dict exists $device fingers]} {
        return [dict get $device fingers]
    }
    return 1
}

# Islands of a row of fingers {device gate left right}, each finger turned where that lets it
# share a diffusion with its neighbour. The turns are chosen for the fewest diffusion breaks,
# and a break beside a dummy counts double, so that dummies share their diffusion.
proc bandgap::chain {fingers} {
    set count [llength $fingers]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $fingers $k] device gate left right
        set ends($k,0) [list $left $right]
        set ends($k,1) [list $right $left]
        set dummy($k) [expr {$gate eq $left && $left eq $right}]
    }
    set cost(0,0) 0
    set cost(0,1) 0
    for {set k 1} {$k < $count} {incr k} {
        set previous [- $k 1]
        set same [expr {[lindex $fingers $previous 0] eq [lindex $fingers $k 0]}]
        set penalty [expr {$dummy($previous) || $dummy($k) ? 2 : 1}]
        foreach turn {0 1} {
            set best {}
            foreach from {0 1} {
                set shared [expr {$same && [lindex $ends($previous,$from) 1] eq [lindex $ends($k,$turn) 0]}]
                set total [+ $cost($previous,$from) [expr {$shared ? 0 : $penalty}]]
                if {$best eq {} || $total < $best} {
                    set best $total
                    set back($k,$turn) $from
                }
            }
            set cost($k,$turn) $best
        }
    }

    set turn [expr {$cost([- $count 1],1) < $cost([- $count 1],0) ? 1 : 0}]
    set turns {}
    for {set k [- $count 1]} {$k >= 0} {incr k -1} {
        set turns [linsert $turns 0 $turn]
        if {$k > 0} {
            set turn $back($k,$turn)
        }
    }

    set islands {}
    set nets {}
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $fingers $k] device gate
        lassign $ends($k,[lindex $turns $k]) left right
        if {$k > 0 && ($device ne [lindex $fingers [- $k 1] 0] || $left ne [lindex $nets end])} {
            lappend islands [island [lindex $fingers [- $k 1] 0] $nets $gates]
            set nets {}
            set gates {}
        }
        if {$nets eq {}} {
            lappend nets $left
        }
        lappend nets $right
        lappend gates $gate
    }
    return [lappend islands [island $device $nets $gates]]
}

proc bandgap::repeat {count args} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {
        lappend items {*}$args
    }
    return $items
}

# CORE RESISTORS
# The two r0 dividers alternate unit by unit, mirrored about r1 in the centre, between dummies.
# The va side holds the start-up tap tc; the vb side's node there is internal.
proc bandgap::core_resistors {sizes} {
    set core [dict get $sizes core]
    set top [dict get $core r0_top]
    set bottom [dict get $core r0_bottom]
    set tap [- $bottom [dict get $core startup_tap]]
    if {$tap < 1 || $tap >= $bottom} {
        error "the start-up tap must lie between the amplifier tap and vss"
    }
    set lower [lreplace [nodes ta rb $bottom vss] $tap $tap tc]
    set first [string_units [concat [nodes va ra $top ta] [lrange $lower 1 end]]]
    set second [string_units [concat [nodes vb rc $top tb] [lrange [nodes tb rd $bottom vss] 1 end]]]
    set half [/ [llength $first] 2]
    set units [list {vss vss}]
    for {set i 0} {$i < $half} {incr i} {
        lappend units [lindex $first $i] [lindex $second $i]
    }
    lappend units {*}[string_units [nodes vb rp [dict get $core r1] eb]]
    for {set i $half} {$i < [llength $first]} {incr i} {
        lappend units [lindex $second $i] [lindex $first $i]
    }
    lappend units {vss vss}
    set resistors [dict get $sizes resistors]
    return [resistor_array bandgap_core_resistors [resistor_model $resistors] \
        [dict get $resistors width] [dict get $resistors core_length] $units]
}

proc bandgap::resistor_model {resistors} {
    return [dict get $resistors model]_[string map {. p} [format %.2f [dict get $resistors width]]]
}

# REFERENCE RESISTORS
# One string from vss through vor and vxr up to vr, then the shunt from vxr to vss.
proc bandgap::reference_resistors {sizes} {
    set reference [dict get $sizes reference]
    set string [concat [nodes vss rz [dict get $reference bottom] vor] \
        [lrange [nodes vor ro [dict get $reference chain] vxr] 1 end] \
        [lrange [nodes vxr rt [dict get $reference upper] tr] 1 end] \
        [lrange [nodes tr rn [dict get $reference top] vr] 1 end]]
    set units [concat [list {vss vss}] [string_units $string] \
        [string_units [nodes vxr rx [dict get $reference shunt] vss]] [list {vss vss}]]
    set resistors [dict get $sizes resistors]
    return [resistor_array bandgap_reference_resistors [resistor_model $resistors] \
        [dict get $resistors width] [dict get $resistors reference_length] $units]
}

# MIRROR ROW
# Every device is drawn in the fingers of the schematic, w wide each, because the kit bins its
# models by finger width. Dummies share a diffusion on the row's body net only, so that no signal
# net carries their capacitance. va and vb share their source in the middle of the mirror row.
proc bandgap::mirror_row {sizes} {
    set mirror [dict get $sizes core mirror]
    set tail [dict get $sizes amplifier tail]
    set dummy [list $mirror vdd vdd vdd]
    set fingers [list $dummy]
    foreach drain {pbias va vb vr} {
        lappend fingers {*}[repeat [finger_count $mirror] [list $mirror pbias vdd $drain]]
    }
    lappend fingers $dummy {*}[repeat [finger_count $tail] [list $tail pbias vdd cs]]
    return [mos_row bandgap_mirror p [chain $fingers]]
}

# PAIR AND LOAD ROWS
# The two devices of the pair and of the load in common centroid, between dummies on the body
# net. The input pair has its own n-well on cs.
proc bandgap::pair_row {sizes} {
    set pair [dict get $sizes amplifier pair]
    return [mos_row bandgap_pair p [matched_row $pair [list $pair ta cs da] [list $pair tb cs g1] cs] cs]
}

proc bandgap::load_row {sizes} {
    set load [dict get $sizes amplifier load]
    return [mos_row bandgap_load n [matched_row $load [list $load da vss da] [list $load da vss g1] vss]]
}

proc bandgap::matched_row {device first second body} {
    set dummy [list $device $body $body $body]
    set fingers [list $dummy]
    foreach side [centroid [finger_count $device]] {
        lappend fingers [expr {$side eq "a" ? $first : $second}]
    }
    lappend fingers $dummy
    return [chain $fingers]
}

# Order of the fingers of a matched pair: AB for one finger each, else the first half in
# ABBA order and the second half its mirror image.
proc bandgap::centroid {count} {
    if {$count == 1} {
        return {a b}
    }
    if {$count % 2} {
        error "a matched pair is drawn in common centroid, so each device needs one finger or an even count"
    }
    set half {}
    for {set i 0} {$i < $count} {incr i} {
        lappend half [lindex {a b b a} [% $i 4]]
    }
    return [concat $half [lreverse $half]]
}

# second stage, half of its fingers in each of two rows
proc bandgap::second_row {sizes name} {
    set second [dict get $sizes amplifier second]
    set count [/ [dict get $second fingers] 2]
    if {[dict get $second fingers] % 4} {
        error "the second stage is drawn in two rows of drain pairs, so its fingers must be a multiple of 4"
    }
    set nets [concat vss [repeat [/ $count 2] vss pbias] vss vss]
    set gates [concat vss [repeat $count g1] vss]
    return [mos_row $name n [list [island $second $nets $gates]]]
}

# COMPENSATION
# The Miller capacitor from gz to the mirrors' gate, and its nulling resistor from g1 to gz in
# core units between dummies. The units are turned against the core strings, so g1 leaves through
# the top and, for an odd count, gz through the bottom into the channel of the capacitor's plates.
proc bandgap::compensation {sizes} {
    set capacitor [dict get $sizes amplifier compensation]
    return [mim_row bandgap_compensation $capacitor [dict get $capacitor count] gz pbias]
}

proc bandgap::nulling_resistor {sizes} {
    set units [lmap unit [string_units [nodes g1 rm [dict get $sizes amplifier nulling] gz]] {lreverse $unit}]
    set resistors [dict get $sizes resistors]
    return [resistor_array bandgap_nulling_resistor [resistor_model $resistors] \
        [dict get $resistors width] [dict get $resistors core_length] [concat {{vss vss}} $units {{vss vss}}]]
}

# START-UP
# The two long devices make a row of their own, and so does the delay capacitor.
proc bandgap::startup_long_row {sizes} {
    set startup [dict get $sizes startup]
    if {[dict get $startup tail] ne [dict get $startup injector]} {
        error "the start-up tail and the injector share one island, so they must be of one size"
    }
    return [mos_row bandgap_startup_long p [list [island [dict get $startup tail] {cst vdd g1} {vss actb}]]]
}

proc bandgap::startup_p_row {sizes} {
    set startup [dict get $sizes startup]
    set pull_up [dict get $startup inverter_pull_up]
    return [mos_row bandgap_startup_p p [list \
        [island [dict get $startup pair] {sd cst so} {tr tc}] \
        [island $pull_up {act vdd actb} {so act}] \
        [island $pull_up {hold vdd} {d}] \
        [island [dict get $startup delay_source] {d vdd} {pbias}]]]
}

proc bandgap::startup_n_row {sizes} {
    set startup [dict get $sizes startup]
    set switch [dict get $startup hysteresis_switch]
    set reset [dict get $startup delay_reset]
    set pull_down [dict get $startup inverter_pull_down]
    set output [dict get $startup output_load]
    set hysteresis [dict get $startup hysteresis]
    if {$output != 2 || $hysteresis != 2} {
        error "the start-up load island is drawn for two output and two hysteresis units"
    }
    # the hysteresis switch and the delay's reset share their source when they are of one size
    if {$switch eq $reset} {
        set switches [list [island $switch {h vss d} {act act}]]
    } else {
        set switches [list [island $switch {h vss} {act}] [island $reset {vss d} {act}]]
    }
    return [mos_row bandgap_startup_n n [list \
        [island [dict get $startup load] {sd vss so h so vss} [repeat 5 sd]] \
        {*}$switches \
        [island $pull_down {act vss actb} {so act}] \
        [island $pull_down {hold vss} {d}]]]
}

proc bandgap::delay_row {sizes} {
    return [mos_row bandgap_delay n [list [island [dict get $sizes startup delay_cap] {vss vss} {d}]]]
}

# CELL
proc bandgap::draw {sizes} {
    variable ports
    variable column_inset
    variable stack_gap
    units internal
    snap internal
    drc off

    # Resistors and the start-up's n and long rows on the left, the rest on the right. The delay
    # capacitor fills the mirror row up to the amplifier row's width, and the long start-up row
    # tops the left stack, so that the two stacks end level.
    set left [list \
        [core_resistors $sizes] \
        [reference_resistors $sizes] \
        [startup_n_row $sizes] \
        [startup_long_row $sizes]]
    set right [list \
        [beside bandgap_second [list [second_row $sizes bandgap_second_a] [second_row $sizes bandgap_second_b] \
            [startup_p_row $sizes]]] \
        [beside bandgap_amplifier [list [load_row $sizes] [compensation $sizes] [nulling_resistor $sizes]]] \
        [pair_row $sizes] \
        [beside bandgap_mirror_pnp [list [mirror_row $sizes] \
            [pnp_array bandgap_pnp [dict get $sizes core pnp] [dict get $sizes core ratio] va eb] [delay_row $sizes]]]]

    # BUS
    set nets [column_nets [list left $left right $right] $ports]
    set left_columns [columns [- [grid $column_inset]] -1 [dict get $nets left]]
    set x [grid $stack_gap]
    set right_columns [columns [+ $x [grid $column_inset]] 1 [dict get $nets right]]

    # STACKS
    load bandgap
    box values 0 0 0 0
    stack $left 0 right $left_columns
    stack $right $x left $right_columns
    set areas [draw_columns $left_columns $right_columns]

    # PORTS
    set index 0
    foreach port $ports {
        pin $port [incr index] metal3 [dict get $areas $port]
    }

    foreach group [concat $left $right] {
        cellname delete [dict get $group cell]
    }
    foreach name [dict keys $bandgap::fingers] {
        cellname delete $name
    }
}

# any error ends magic with exit 1, because magic would otherwise go on and exit 0 without a GDS
if {[catch {bandgap::draw [bandgap::read_toml [file join $here .. design bandgap.toml]]; gds write bandgap} message]} {
    puts stderr "bandgap: $message"
    exit 1
}
quit -noprompt
