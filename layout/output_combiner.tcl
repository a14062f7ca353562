# any error ends magic with exit 1, because magic would otherwise go on and exit 0 without a GDS
if {[catch {
    source [file join [file dirname [info script]] combiner.tcl]
    if {![file exists sizes.tcl]} {
        error "no sizes.tcl in [pwd]; `make build/layout/sizes.tcl` or `make layout` writes it into build/layout"
    }
    source sizes.tcl
    combiner::draw output_combiner [dict get $sizes output_combiner]
    gds write output_combiner
} message]} {
    puts stderr "output_combiner: $message"
    exit 1
}
quit -noprompt
