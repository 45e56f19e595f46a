namespace eval ::harc::lef {}

# the kit's cells carry pins and obstructions on metal only, so the
# poly that Magic adds to gate pins is dropped
proc ::harc::lef::metal_only {text} {
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
            set skipping [expr {![string match Metal* $layer]}]
        } elseif {[regexp {^\s*(END|PORT)\M} $line]} {
            set skipping 0
        }
        if {!$skipping} {lappend kept $line}
    }
    return [join $kept \n]
}

proc ::harc::lef::finish {path generator} {
    if {![file readable $path]} {
        error "harc: LEF $path was not written"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {MACRO\s+\S+} $text]} {
        error "harc: LEF $path holds no macro"
    }
    set channel [open $path w]
    puts -nonewline $channel "# written by $generator\n[metal_only $text]"
    close $channel
}
