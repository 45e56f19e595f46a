cell C2S_X1 {C-element with an active-low set to 1, for the bench tests}

port A input
port B input
port SET_B input
port Q output
port VDD power
port VSS ground

net n1 n2 n3 S X
storage X Q
nextstate Q {!SET_B | (A & B) | (Q & (A | B))}

# set inverter
device mpi pmos S SET_B VDD 0.3 0.13
device mni nmos S SET_B VSS 0.15 0.13

# stacks, the pull-up one through the set pmos
device mps pmos n3 S VDD 1.12 0.13
device mpa pmos n1 A n3 1.12 0.13
device mpb pmos X B n1 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos X B n2 0.74 0.13
device mns nmos X S VSS 0.3 0.13

# keeper, longer against the three-high pull-up stack
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 2.2

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpi mni
column mps mns
column mpa mna
column mpb mnb
column mpk mnk
column mpo mno
