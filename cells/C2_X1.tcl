cell C2_X1 {Martin C-element, Q = C(A, B)}

port A input
port B input
port Q output
port VDD power
port VSS ground

net n1 n2 X
storage X Q
nextstate Q {(A & B) | (Q & (A | B))}

# stacks
device mpa pmos n1 A VDD 1.12 0.13
device mpb pmos X B n1 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos X B n2 0.74 0.13

# keeper, long and weak against the stacks; mnk at L 1.6 keeps every
# mismatch sample of the pull-up ratio above 4 at fs_1p08V_m40C
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 1.6

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

# the wider A-B spacing leaves room for the two input pins between the straps
column mpa mna
column mpb mnb -space 0.205
column mpk mnk
column mpo mno
align mpk centre
align mnk centre
bare n1 n2 mpk:VDD

layout {
    set pin_left [track_edge [expr {[contact mpa VDD] + 0.31}]]
    set pin_right [expr {$pin_left + 0.57}]
    set x_strap [contact mpb X]
    set q_strap [contact mpo Q]

    # inputs
    polycontact [gate mpa] 1.44
    metal A [expr {[gate mpa] - 0.13}] 1.36 $pin_right 1.52
    pin A $pin_left 0.735 $pin_right 1.52
    polycontact [expr {[gate mpb] - 0.2}] 1.96
    pin B $pin_left 1.88 $pin_right 2.625

    # storage node to the output inverter
    strap X
    polycontact [expr {[gate mpo] - 0.19}] 1.44
    metal X [expr {$x_strap - 0.13}] 1.36 [expr {[gate mpo] - 0.06}] 1.52

    # output back to the keeper
    strap Q
    polycontact [expr {[gate mpk] + 0.09}] 1.78
    metal Q [expr {[gate mpk] - 0.04}] 1.70 [expr {$q_strap + 0.13}] 1.86
    set q_left [track_edge [expr {$q_strap - 0.13}]]
    pin Q $q_left 0.735 [expr {$q_left + 0.57}] 3.045
}
