cell ACP2_X1 {asymmetric C-element for the bench tests, Q = A & (B | Q)}

port A input
port B input
port Q output
port VDD power
port VSS ground

net n2 X
storage X Q
nextstate Q {A & (B | Q)}

# A alone pulls X up, A and B in series pull it down
device mpa pmos X A VDD 1.12 0.13
device mna nmos n2 A VSS 0.74 0.13
device mnb nmos X B n2 0.74 0.13

# keeper
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 1.6

# output inverter
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpa mna
column mnb
column mpk mnk
column mpo mno
