cell C2SU_X1 {Sutherland C-element, Q = C(A, B)}

# planned; X is the inverted majority of A, B and Q, so the hold path is
# as strong as the stacks
port A input
port B input
port Q output
port VDD power
port VSS ground

net p1 p2 n1 n2 X
storage X Q
nextstate Q {(A & B) | (Q & (A | B))}

# stacks
device mpa pmos p1 A VDD 1.12 0.13
device mpb pmos X B p1 1.12 0.13
device mna nmos n1 A VSS 0.74 0.13
device mnb nmos X B n1 0.74 0.13

# hold through Q and either input
device mpa2 pmos p2 A VDD 1.12 0.13
device mpb2 pmos p2 B VDD 1.12 0.13
device mpq pmos X Q p2 1.12 0.13
device mna2 nmos n2 A VSS 0.74 0.13
device mnb2 nmos n2 B VSS 0.74 0.13
device mnq nmos X Q n2 0.74 0.13

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpa mna
column mpb mnb
column mpa2 mna2
column mpb2 mnb2
column mpq mnq
column mpo mno
