package ifneeded harc 0.1 [list apply {{dir} {
    foreach part {util describe netlist spice kit walk arcdeck pool characterise liberty verilog datasheet estimate budget access lef benches drift dims dimscheck block forks ring glitch glitchfull glitchcross charge hardening checker} {
        source [file join $dir $part.tcl]
    }
    package provide harc 0.1
}} $dir]
