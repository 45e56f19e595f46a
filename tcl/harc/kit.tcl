namespace eval ::harc::kit {

    # the kit cell whose tables give the index of every table here
    variable reference sg13g2_inv_1
}

proc ::harc::kit::library {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$corner.lib]
}

proc ::harc::kit::numbers {text what} {
    set values [split [string map {" " ""} $text] ,]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "kit: $what holds '$value', which is not a number"
        }
    }
    return $values
}

# Units, thresholds and slew derate are read from the library head and the
# index from the reference cell's delay and power tables.
proc ::harc::kit::conventions {path} {
    variable reference
    if {[catch {open $path} channel]} {
        error "kit: cannot read the kit's Liberty $path"
    }
    set text [read $channel]
    close $channel
    set head [string range $text 0 [string first "cell (" $text]]
    set found [dict create]

    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        if {![regexp -line "^\\s*$key\\s*:\\s*\"(\[^\"\]+)\"\\s*;" $head -> value]} {
            error "kit: $path has no $key"
        }
        dict set found $key $value
    }
    if {![regexp -line {^\s*capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)\s*;} $head -> size name]} {
        error "kit: $path has no capacitive_load_unit"
    }
    dict set found capacitive_load_unit [list $size $name]

    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    } {
        if {![regexp -line "^\\s*$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $head -> value]} {
            error "kit: $path has no $key"
        }
        dict set found $key $value
    }

    set start [string first "cell ($reference)" $text]
    if {$start < 0} {
        error "kit: $path has no cell $reference"
    }
    set body [string range $text $start [expr {$start + 20000}]]
    foreach {group key} {cell_rise delay rise_power power} {
        set pattern [string map [list GROUP $group] \
            {GROUP\s*\((\w+)\)\s*\{\s*index_1\s*\("([^"]+)"\);\s*index_2\s*\("([^"]+)"\);}]
        if {![regexp $pattern $body -> template first second]} {
            error "kit: $reference in $path has no $group table"
        }
        dict set found $key [dict create template $template \
            slews [numbers $first "index_1 of $reference $group"] \
            loads [numbers $second "index_2 of $reference $group"]]
    }
    if {![regexp {power_lut_template\s*\((\w+)\)\s*\{\s*variable_1\s*:\s*input_transition_time\s*;\s*index_1\s*\("([^"]+)"\)} $head -> name slews]} {
        error "kit: $path has no one-axis power template"
    }
    dict set found passive [dict create template $name \
        slews [numbers $slews "index_1 of $name"]]
    if {[dict get $found delay slews] ne [dict get $found passive slews]} {
        error "kit: $path: the slews of $name differ from the delay tables'"
    }
    return $found
}

# a unit such as "1ns", "1pW" or {1 pf} in seconds, watts or farads
proc ::harc::kit::scale {unit} {
    set unit [string tolower [join $unit ""]]
    if {![regexp {^([0-9.]+)([munpf]?)(s|v|a|w|f|ohm)$} $unit -> size prefix kind]} {
        error "kit: unit '$unit' cannot be read"
    }
    set factor [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]
    return [expr {$size * $factor}]
}

proc ::harc::kit::energyUnit {conventions} {
    return [expr {[scale [dict get $conventions capacitive_load_unit]] \
        * [scale [dict get $conventions voltage_unit]] ** 2}]
}
