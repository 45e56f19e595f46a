cell C2S_X1 {Martin C-element with set, Q = 1 while SET_B is low, else C(A, B)}

port A input
port B input
port SET_B input
port Q output
port VDD power
port VSS ground

net S p1 p2 n2 X
storage X Q
nextstate Q {!SET_B | (A & B) | (Q & (A | B))}

# set input inverter
device mpi pmos S SET_B VDD 0.42 0.13
device mni nmos S SET_B VSS 0.42 0.13

# set devices
device mps pmos p1 S VDD 1.24 0.13
device mns nmos X S VSS 0.74 0.13

# stacks
device mpa pmos p2 A p1 1.24 0.13
device mpb pmos X B p2 1.24 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos X B n2 0.74 0.13

# keeper, long and weak against the stacks; mnk at L 2.2 against the
# three-high pmos stack at the 1.24 um band limit keeps every mismatch
# sample of the pull-up ratio above 4 at fs_1p08V_m40C
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 2.2

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpi mni
column mps mns -space 0.05
column mpa mna
column mpb mnb -space 0.13
column mpk mnk
column mpo mno
flip mpi mns
align mpk centre
align mnk centre

# mps takes VDD through the diffusion joined to mpi's contact, which leaves
# the pmos row clear for the three input pins
bare p1 p2 n2 mps:VDD

layout {
    set s_up [contact mpi S]
    set s_down [contact mni S]
    set q_strap [contact mpo Q]

    # inverted set, up the left edge and across under the set input
    metal S [expr {$s_down - 0.13}] 0.55 [expr {$s_down + 0.13}] 1.44
    metal S [expr {$s_up - 0.13}] 1.01 [expr {$s_down + 0.13}] 1.17
    metal S [expr {$s_up - 0.13}] 1.01 [expr {$s_up + 0.13}] [lindex [contact_span mpi] 1]
    polyport S [expr {$s_down + 0.14}] 1.36

    # set input
    polyport SET_B [expr {$s_up + 0.44}] 1.85
    set pin_left [track_edge [expr {$s_up + 0.31}]]
    pin SET_B $pin_left 1.72 [expr {$pin_left + 0.57}] 2.625

    # gates reach the port of the net in their device line
    tie mpi
    tie mps

    # inputs
    polycontact [expr {[gate mpa] - 0.04}] 1.78
    set a_left [track_edge [expr {$pin_left + 0.75}]]
    pin A $a_left 1.70 [expr {$a_left + 0.57}] 2.625
    metal A $a_left 1.70 [expr {[gate mpa] + 0.09}] 1.86
    polycontact [expr {[gate mpb] - 0.2}] 1.78
    set b_left [track_edge [expr {$a_left + 0.75}]]
    pin B $b_left 2.415 [expr {$b_left + 0.57}] 3.045
    metal B [expr {[gate mpb] - 0.33}] 1.70 [expr {[gate mpb] - 0.07}] 2.415

    # storage node, from the set drain to the output inverter
    set drain [contact mns [terminal mns drain]]
    strap X
    metal X [expr {$drain - 0.13}] 0.55 [expr {$drain + 0.13}] 1.52
    metal X [expr {$drain - 0.13}] 1.36 [expr {[gate mpo] - 0.06}] 1.52
    polycontact [expr {[gate mpo] - 0.19}] 1.44

    # output back to the keeper
    strap Q
    polycontact [expr {[gate mpk] + 0.09}] 1.78
    metal Q [expr {[gate mpk] - 0.04}] 1.70 [expr {$q_strap + 0.13}] 1.86
    set q_left [track_edge [expr {$q_strap - 0.2}]]
    pin Q $q_left 1.70 [expr {$q_left + 0.57}] 3.045
}
