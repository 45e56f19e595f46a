cell C2N_X1 {Martin C-element with inverted output, QN = !C(A, B)}

port A input
port B input
port QN output
port VDD power
port VSS ground

net n1 n2 X
storage QN X
nextstate QN {!((A & B) | (!QN & (A | B)))}

# stacks
device mpa pmos n1 A VDD 1.12 0.13
device mpb pmos QN B n1 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos QN B n2 0.74 0.13

# keeper, as in C2_X1, because QN is the same stack node; mnk at L 1.6
# keeps every mismatch sample of the pull-up ratio above 4 at fs_1p08V_m40C
device mpk pmos QN X VDD 0.15 0.5
device mnk nmos QN X VSS 0.15 1.6

# internal inverter, 0.3 um wide so that its contacts sit as close as
# those of wider devices and the cell stays at 9 sites
device mpx pmos X QN VDD 0.3 0.13
device mnx nmos X QN VSS 0.3 0.13

# the wider A-B spacing leaves room for the two input pins between the straps
column mpa mna
column mpb mnb -space 0.205
column mpk mnk
column mpx mnx
align mpk centre
align mnk centre
align mpx centre
align mnx centre
bare n1 n2 mpk:VDD

layout {
    set pin_left [track_edge [expr {[contact mpa VDD] + 0.31}]]
    set pin_right [expr {$pin_left + 0.57}]
    set qn_strap [contact mpb QN]
    set x_strap [contact mpx X]

    # inputs
    polycontact [gate mpa] 1.44
    metal A [expr {[gate mpa] - 0.13}] 1.36 $pin_right 1.52
    pin A $pin_left 0.735 $pin_right 1.52
    polycontact [expr {[gate mpb] - 0.2}] 1.96
    pin B $pin_left 1.88 $pin_right 2.625

    # storage node, output and internal inverter
    strap QN
    set qn_left [track_edge [expr {$pin_right + 0.18}]]
    pin QN $qn_left 0.735 [expr {$qn_left + 0.57}] 1.52
    pin QN $qn_left 2.415 [expr {$qn_left + 0.57}] 3.045
    polycontact [expr {[gate mpx] - 0.19}] 1.44
    metal QN [expr {$qn_strap - 0.13}] 1.36 [expr {[gate mpx] - 0.06}] 1.52

    # complement back to the keeper
    strap X
    polycontact [expr {[gate mpk] + 0.09}] 1.78
    metal X [expr {[gate mpk] - 0.04}] 1.70 [expr {$x_strap + 0.13}] 1.86
}
