cell C2R_X1 {Martin C-element with active-low reset, Q = C(A, B) and Q = 0 while RESET_B is low}

port A input
port B input
port RESET_B input
port Q output
port VDD power
port VSS ground

net n1 n2 n3 X
storage X Q
nextstate Q {RESET_B & ((A & B) | (Q & (A | B)))}

# stacks
device mpa pmos n1 A VDD 1.12 0.13
device mpb pmos X B n1 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos n3 B n2 0.74 0.13

# reset; mpr is as wide as mpb, because a narrower mpr leaves the step in
# their shared X diffusion too close to its gate (Gat.d)
device mpr pmos X RESET_B VDD 1.12 0.13
device mnr nmos X RESET_B n3 0.74 0.13

# keeper, long and weak against the stacks; mnk at L 1.7 keeps every
# mismatch sample of the pull-up and reset ratios above 4.6 at
# fs_1p08V_m40C, and mpk at L 0.7 keeps the three-high pull-down above 10
device mpk pmos X Q VDD 0.15 0.7
device mnk nmos X Q VSS 0.15 1.7

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

# the wider A-B spacing leaves room for the two input pins between the straps
column mpa mna
column mpb mnb -space 0.205
column mpr mnr
column mpk mnk
column mpo mno
align mpk centre
align mnk centre
bare n1 n2 n3

layout {
    set pin_left [track_edge [expr {[contact mpa VDD] + 0.31}]]
    set pin_right [expr {$pin_left + 0.57}]
    set x_wall [contact mpb X]
    set k_wall [contact mpk X]
    set q_strap [contact mpo Q]

    # inputs
    polycontact [gate mpa] 1.44
    metal A [expr {[gate mpa] - 0.13}] 1.36 $pin_right 1.52
    pin A $pin_left 0.735 $pin_right 1.52
    polycontact [expr {[gate mpb] - 0.2}] 1.96
    pin B $pin_left 1.88 $pin_right 2.625

    # storage node; the stack drains reach the keeper pmos drain through the
    # nmos band, which leaves the gap between the bands free for the reset pin
    strap X
    metal X [expr {$x_wall - 0.13}] 0.55 [expr {$x_wall + 0.03}] 2.3
    metal X [expr {$x_wall - 0.13}] 0.55 [expr {$k_wall + 0.08}] 0.71
    metal X [expr {$k_wall - 0.08}] 0.55 [expr {$k_wall + 0.08}] 2.82
    polycontact [expr {[gate mpo] - 0.19}] 1.96
    metal X [expr {$k_wall - 0.08}] 1.88 [expr {[gate mpo] - 0.06}] 2.04

    # reset; the pin is one Metal1 track high and long enough for two
    # Metal2 tracks in every column phase
    set reset_left [expr {$x_wall + 0.21}]
    polycontact [expr {$reset_left + 0.13}] 1.68
    pin RESET_B $reset_left 1.575 [expr {$reset_left + 1.04}] 1.785

    # output back to the keeper, tapped on the long nmos gate past the X wall
    strap Q
    set q_tap [expr {$k_wall + 0.4}]
    polycontact $q_tap 1.2
    metal Q [expr {$q_tap - 0.13}] 1.12 [expr {$q_tap + 0.13}] 1.52
    metal Q [expr {$q_tap - 0.13}] 1.36 [expr {$q_strap + 0.13}] 1.52
    set q_left [track_edge [expr {$q_strap - 0.13}]]
    pin Q $q_left 0.735 [expr {$q_left + 0.57}] 3.045
}
