source [file join [file dirname [info script]] combiner.tcl]
source sizes.tcl
combiner::draw output_combiner [dict get $sizes output_combiner]
gds write output_combiner
quit -noprompt
