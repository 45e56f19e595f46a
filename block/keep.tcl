# supplies first, because global_connect skips instances that are kept
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach net [get_nets -hierarchical *] {
    if {[get_full_name $net] ni {VDD VSS}} {
        set_dont_touch $net
    }
}
set_dont_touch [get_cells -hierarchical *]
