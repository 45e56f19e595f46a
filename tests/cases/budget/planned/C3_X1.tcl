cell C3_X1 {Martin C-element of three inputs, Q = C(A, B, C)}

# planned
port A input
port B input
port C input
port Q output
port VDD power
port VSS ground

net p1 p2 n1 n2 X
storage X Q
nextstate Q {(A & B & C) | (Q & (A | B | C))}

# three-high stacks
device mpa pmos p1 A VDD 1.12 0.13
device mpb pmos p2 B p1 1.12 0.13
device mpc pmos X C p2 1.12 0.13
device mna nmos n1 A VSS 0.74 0.13
device mnb nmos n2 B n1 0.74 0.13
device mnc nmos X C n2 0.74 0.13

# keeper
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 2.2

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpa mna
column mpb mnb
column mpc mnc
column mpk mnk
column mpo mno
