cell C2R_X1 {C-element with an active-low reset to 0, for the bench tests}

port A input
port B input
port RESET_B input
port Q output
port VDD power
port VSS ground

net n1 n2 n3 X
storage X Q
nextstate Q {RESET_B & ((A & B) | (Q & (A | B)))}

# stacks, the pull-down one through the reset nmos
device mpa pmos n1 A VDD 1.12 0.13
device mpb pmos X B n1 1.12 0.13
device mnr nmos n3 RESET_B VSS 0.74 0.13
device mna nmos n2 A n3 0.74 0.13
device mnb nmos X B n2 0.74 0.13
device mpr pmos X RESET_B VDD 0.3 0.13

# keeper
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 1.6

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpr mnr
column mpa mna
column mpb mnb
column mpk mnk
column mpo mno
