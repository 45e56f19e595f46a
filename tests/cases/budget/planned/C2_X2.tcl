cell C2_X2 {Martin C-element, Q = C(A, B), twice the output drive of C2_X1}

# planned; the two-finger output inverter is one wider device a side until
# the description takes -fingers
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

# keeper
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 1.6

# output inverter
device mpo pmos Q X VDD 2.24 0.13
device mno nmos Q X VSS 1.48 0.13

column mpa mna
column mpb mnb
column mpk mnk
column mpo mno
