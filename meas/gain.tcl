# Transducer gain of the function bench

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

proc main {argv} {
    set spec [spectrum::read [spectrum::input_path $argv gain.spectrum]]
    puts [format "gain_db = %.4f" [spectrum::gain_db $spec 200]]
}

if {[catch {main $argv} msg]} {
    puts stderr "gain: $msg"
    exit 1
}
