namespace eval ::harc::dims {
    # rails {t f} of each value, from the specification's rail table
    variable rails {
        dims  {spacer {0 0} 0 {0 1} 1 {1 0}}
        dimxs {spacer {1 1} 0 {1 0} 1 {0 1}}
    }
    variable gates {
        dims  {2 sg13g2_or2_1 3 sg13g2_or3_1 4 sg13g2_or4_1 tie sg13g2_tielo tiepin L_LO}
        dimxs {2 sg13g2_and2_1 3 sg13g2_and3_1 4 sg13g2_and4_1 tie sg13g2_tiehi tiepin L_HI}
    }
    # the reserved words of IEEE 1364-2005
    variable keywords {
        always and assign automatic begin buf bufif0 bufif1 case casex casez
        cell cmos config deassign default defparam design disable edge else
        end endcase endconfig endfunction endgenerate endmodule endprimitive
        endspecify endtable endtask event for force forever fork function
        generate genvar highz0 highz1 if ifnone incdir include initial inout
        input instance integer join large liblist library localparam
        macromodule medium module nand negedge nmos nor noshowcancelled not
        notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
        pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
        realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1
        scalared showcancelled signed small specify specparam strong0
        strong1 supply0 supply1 table task time tran tranif0 tranif1 tri
        tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
        weak0 weak1 while wire wor xnor xor
    }
}

proc ::harc::dims::style {style} {
    variable rails
    if {![dict exists $rails $style]} {
        error "unknown style \"$style\": give dims or dimxs"
    }
    return $style
}

# A table is written as Verilog writes a 4-bit constant, the bit for
# a = 1, b = 1 first: 1000 and 4'b1000 are the AND, 4'h6 the XOR.
proc ::harc::dims::table {text} {
    set bits ""
    if {[regexp {^[01]{4}$} $text]} {
        set bits $text
    } elseif {[regexp {^4'[bB]([01]{4})$} $text -> digits]} {
        set bits $digits
    } elseif {[regexp {^4'[hH]([0-9a-fA-F])$} $text -> digit]} {
        binary scan [binary format c [scan $digit %x]] B8 byte
        set bits [string range $byte 4 end]
    }
    if {$bits eq ""} {
        error "bad truth table \"$text\": give four bits, the one for a = 1, b = 1 first (1000, 4'b1000 or 4'h8)"
    }
    return $bits
}

# f(a, b) from a table
proc ::harc::dims::value {bits a b} {
    return [string index $bits [expr {3 - (2 * $a + $b)}]]
}

proc ::harc::dims::name {name} {
    variable keywords
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "bad module name \"$name\": give a Verilog identifier"
    }
    if {$name in $keywords} {
        error "bad module name \"$name\": a Verilog keyword"
    }
    if {[regexp {^(sg13g2_|harc_)} $name] || [regexp {^[A-Z0-9]+_X[0-9]+$} $name]} {
        error "bad module name \"$name\": the form of a cell's name"
    }
    return $name
}

proc ::harc::dims::encode {style value} {
    variable rails
    style $style
    if {![dict exists $rails $style $value]} {
        error "no value \"$value\" on a 1-of-2 channel"
    }
    return [dict get $rails $style $value]
}

# spacer, 0 or 1, or invalid for the rail pair that no value uses
proc ::harc::dims::decode {style t f} {
    variable rails
    style $style
    dict for {value pair} [dict get $rails $style] {
        if {$pair eq [list $t $f]} {return $value}
    }
    return invalid
}

# The C-element of minterm (a, b) joins the rails that carry a and b.
# Each output rail merges the terms where the function takes its
# value: by OR where the rails rise, by AND where they fall.
proc ::harc::dims::verilog {name text style {header ""}} {
    variable gates
    set name [name $name]
    set bits [table $text]
    set style [style $style]
    set rail {0 f 1 t}

    set lines {}
    if {$header ne ""} {lappend lines "// $header"}
    lappend lines "module $name (a_t, a_f, b_t, b_f, q_t, q_f);"
    lappend lines "    input a_t, a_f, b_t, b_f;" "    output q_t, q_f;"

    set terms {0 {} 1 {}}
    foreach a {0 1} {
        foreach b {0 1} {
            dict lappend terms [value $bits $a $b] "m$a$b"
        }
    }
    set wires {}
    foreach output {1 0} {
        if {[llength [dict get $terms $output]] > 1} {
            lappend wires {*}[dict get $terms $output]
        }
    }
    if {[llength $wires]} {
        lappend lines "    wire [join [lsort $wires] {, }];"
    }
    lappend lines ""

    foreach a {0 1} {
        foreach b {0 1} {
            set output [value $bits $a $b]
            set net "m$a$b"
            if {[llength [dict get $terms $output]] == 1} {
                set net q_[dict get $rail $output]
            }
            lappend lines "    C2_X1 c_$a$b (.A(a_[dict get $rail $a]), .B(b_[dict get $rail $b]), .Q($net));"
        }
    }

    foreach output {1 0} {
        set inputs [dict get $terms $output]
        set port q_[dict get $rail $output]
        switch [llength $inputs] {
            0 {
                set cell [dict get $gates $style tie]
                set pin [dict get $gates $style tiepin]
                lappend lines "    $cell tie_$port (.$pin\($port));"
            }
            1 {}
            default {
                set cell [dict get $gates $style [llength $inputs]]
                set pins {}
                foreach input $inputs pin [lrange {A B C D} 0 [llength $inputs]-1] {
                    lappend pins ".$pin\($input)"
                }
                lappend lines "    $cell merge_$port ([join $pins {, }], .X($port));"
            }
        }
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}
