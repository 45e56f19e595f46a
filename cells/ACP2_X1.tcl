cell ACP2_X1 {asymmetric C-element, Q rises when A and B are 1 and falls when A is 0}

port A input
port B input
port Q output
port VDD power
port VSS ground

net n1 X
storage X Q
nextstate Q {A & (B | Q)}

# stacks
device mpa pmos X A VDD 1.12 0.13
device mna nmos n1 A VSS 0.74 0.13
device mnb nmos X B n1 0.74 0.13

# keeper, long and weak against the stacks; one pmos pulls X up, so mnk
# at L 0.8 keeps every mismatch sample of both ratios above 5 at fs_1p08V_m40C
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 0.8

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

# B gates an nmos alone, and the wider spacing leaves room for the input pins
column mpa mna
column mnb -space 0.205
column mpk mnk
column mpo mno
align mpk centre
align mnk centre
bare n1 mpa:X mpk:VDD

# input pins take their names from the device lines, so that the layout
# follows the stack gates if those lines change
layout {
    set pin_left [track_edge [expr {[contact mpa VDD] + 0.31}]]
    set pin_right [expr {$pin_left + 0.57}]
    set q_strap [contact mpo Q]
    set upper [terminal mpa gate]
    set lower [terminal mnb gate]

    # inputs
    polycontact [expr {[gate mpa] + 0.1}] 1.96
    pin $upper $pin_left 1.88 $pin_right 2.625
    gate_extend mnb 1.59
    polycontact [expr {[gate mnb] - 0.185}] 1.44
    pin $lower $pin_left 0.735 $pin_right 1.52

    # storage node to the output inverter
    strap X
    polycontact [expr {[gate mpo] - 0.19}] 1.44
    metal X [expr {[contact mnb X] - 0.13}] 1.36 [expr {[gate mpo] - 0.06}] 1.52

    # output back to the keeper
    strap Q
    polycontact [expr {[gate mpk] + 0.09}] 1.78
    metal Q [expr {[gate mpk] - 0.04}] 1.70 [expr {$q_strap + 0.13}] 1.86
    set q_left [track_edge [expr {$q_strap - 0.13}]]
    pin Q $q_left 0.735 [expr {$q_left + 0.57}] 3.045
}
