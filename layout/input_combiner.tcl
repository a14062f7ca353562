# a combiner that fails to source its generator ends magic with exit 1 too
if {[catch {source [file join [file dirname [info script]] combiner.tcl]} message]} {
    puts stderr "input_combiner: $message"
    exit 1
}
combiner::generate input_combiner
quit -noprompt
