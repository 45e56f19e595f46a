set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {budget liberty block dims forks ring} {
    source [file join $root tcl harc $part.tcl]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/ring_hand.tcl VALUES.csv"
    exit 2
}
set values [lindex $argv 0]
set corner typ_1p20V_25C

if {[catch {
    set vdd ""
    foreach item [dict get [::harc::budget::readConfig [file join $root signoff harc.toml]] arrays corner] {
        if {[dict get $item name] eq $corner && [dict exists $item vdd]} {
            set vdd [dict get $item vdd]
        }
    }
    if {$vdd eq ""} {
        error "ring: corner $corner has no vdd in the configuration"
    }
    set inputs [::harc::ring::inputs $root -corner $corner]
    set result [::harc::ring::compare $inputs [::harc::ring::measured $values ring_cycle_time $corner] \
        [::harc::ring::measured $values ring_energy $corner] $vdd]
} message]} {
    puts stderr $message
    exit 1
}

puts "loop: [join [dict get $result loop] { }] ([dict get $result tokens] token, greatest of [dict get $result loops] loops)"
puts [format "%-8s %-8s %-8s %-4s %9s %9s %9s %9s" from to instance pin slew_ns load_ff delay_ns out_ns]
foreach arc [dict get $result arcs] {
    puts [format "%-8s %-8s %-8s %-4s %9.4f %9.2f %9.4f %9.4f" [dict get $arc from] [dict get $arc to] \
        [dict get $arc instance] [dict get $arc pin] [dict get $arc slew] [expr {[dict get $arc load] * 1e3}] \
        [dict get $arc delay] [dict get $arc transition]]
}
puts [format "cycle time: hand %.4f ns, measured %.4f ns, ratio %.3f" \
    [dict get $result hand_ns] [dict get $result measured_ns] [dict get $result period_ratio]]
puts [format "energy: hand %.1f fJ (%.2f fF switched, %.1f fJ; cell internal %.1f fJ), measured %.1f fJ, ratio %.3f" \
    [dict get $result hand_fj] [dict get $result capacitance_ff] [dict get $result switched_fj] \
    [dict get $result internal_fj] [dict get $result measured_fj] [dict get $result energy_ratio]]
exit [expr {!([dict get $result period_agrees] && [dict get $result energy_agrees])}]
