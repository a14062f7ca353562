source [file join [file dirname [info script]] combiner.tcl]
source sizes.tcl
combiner::draw input_combiner [dict get $sizes input_combiner]
gds write input_combiner
quit -noprompt
