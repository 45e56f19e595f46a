# Test layouts for the hardening checker, drawn in Magic into
# HARC_DRAW_OUT. Each drain is a diffusion with its gate on one side and a
# source beyond it, so its edge facing the other net is the measured one.
# Only the spacing figures matter here; the cells are not DRC clean.
set out $env(HARC_DRAW_OUT)
file mkdir $out
cd $out

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# drain of diffusion type n or p, gate on side left or right; returns the
# centre of its contact
proc drain {type x1 y1 x2 y2 side} {
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set gate [expr {$type eq "n" ? "nmos" : "pmos"}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$side eq "left"} {
        rect $gate [expr {$x1 - 0.13}] $y1 $x1 $y2
        rect $diffusion [expr {$x1 - 0.43}] $y1 [expr {$x1 - 0.13}] $y2
    } else {
        rect $gate $x2 $y1 [expr {$x2 + 0.13}] $y2
        rect $diffusion [expr {$x2 + 0.13}] $y1 [expr {$x2 + 0.43}] $y2
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect ${diffusion}c [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    return [list $x $y]
}

# metal1 from one contact centre to another, across then up or down
proc wire {from to} {
    lassign $from x1 y1
    lassign $to x2 y2
    rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y1 - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y1 + 0.13}]
    rect metal1 [expr {$x2 - 0.13}] [expr {min($y1, $y2) - 0.13}] [expr {$x2 + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

proc name {net centre} {
    lassign $centre x y
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1um 0 0 0 c metal1
}

proc cell {name body} {
    load $name -silent
    uplevel 1 $body
    save $name
}

# tap ring of width 0.3 around x1 y1 x2 y2, less its right side when open
proc ring {x1 y1 x2 y2 {open 0}} {
    rect psubdiff [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] $y1
    rect psubdiff [expr {$x1 - 0.3}] $y2 [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psubdiff [expr {$x1 - 0.3}] $y1 $x1 $y2
    if {!$open} {
        rect psubdiff $x2 $y1 [expr {$x2 + 0.3}] $y2
    }
}

# n+ drains 0.995 um apart, one grid step inside the limit
cell HSAMEIN_X1 {
    name X [drain n 0.5 0.5 0.9 1.0 left]
    name Q [drain n 1.895 0.5 2.295 1.0 right]
}

# n+ drains 1.005 um apart, one grid step outside the limit
cell HSAMEOUT_X1 {
    name X [drain n 0.5 0.5 0.9 1.0 left]
    name Q [drain n 1.905 0.5 2.305 1.0 right]
}

# p+ drains 0.995 um apart
cell HPSAMEIN_X1 {
    name X [drain p 0.5 2.2 0.9 2.7 left]
    name Q [drain p 1.895 2.2 2.295 2.7 right]
}

# the n+ drain of X 0.995 um from the p+ drain of Q; the same-type pairs
# are 1.559 um (p+) and 2.6 um (n+) apart
cell HOPPIN_X1 {
    set x_n [drain n 0.5 0.5 0.9 1.0 left]
    set x_p [drain p 0.5 2.2 0.9 2.7 left]
    wire $x_n $x_p
    name X $x_n
    set q_p [drain p 1.895 0.5 2.295 1.0 right]
    set q_n [drain n 3.5 0.5 3.9 1.0 right]
    wire $q_p $q_n
    name Q $q_p
}

# the n+ drain of X 1.05 um from the n+ drain of Q and 1.1 um from its p+
# drain, and the same with the two distances swapped
cell HORDERA_X1 {
    name X [drain n 0.5 0.5 0.9 1.0 left]
    set q_n [drain n 1.95 0.5 2.35 1.0 right]
    set q_p [drain p 0.5 2.1 0.9 2.6 left]
    wire $q_p $q_n
    name Q $q_n
}

cell HORDERB_X1 {
    name X [drain n 0.5 0.5 0.9 1.0 left]
    set q_n [drain n 2.0 0.5 2.4 1.0 right]
    set q_p [drain p 0.5 2.05 0.9 2.55 left]
    wire $q_p $q_n
    name Q $q_n
}

# X drawn without its label
cell HNOLABEL_X1 {
    drain n 0.5 0.5 0.9 1.0 left
    name Q [drain n 1.905 0.5 2.305 1.0 right]
}

# X labelled on metal that reaches no diffusion
cell HNODRAIN_X1 {
    rect metal1 0.3 2.0 0.9 2.26
    name X {0.6 2.13}
    name Q [drain n 1.905 0.5 2.305 1.0 right]
}

# X and Q labelled on one piece of metal
cell HSHORT_X1 {
    set x_n [drain n 0.5 0.5 0.9 1.0 left]
    set q_n [drain n 1.905 0.5 2.305 1.0 right]
    wire $x_n $q_n
    name X $x_n
    name Q $q_n
}

# the passing pair inside a closed p+ tap ring, and inside an open one
cell HRING_X1 {
    name X [drain n 0.5 0.5 0.9 1.0 left]
    name Q [drain n 1.905 0.5 2.305 1.0 right]
    ring 0.0 0.2 2.9 1.3
}

cell HOPEN_X1 {
    name X [drain n 0.5 0.5 0.9 1.0 left]
    name Q [drain n 1.905 0.5 2.305 1.0 right]
    ring 0.0 0.2 2.9 1.3 1
}

quit -noprompt
