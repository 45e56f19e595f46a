cell ACP2_X1 {asymmetric C-element, B gates only the rising edge}

port A input
port B input
port Q output
port VDD power
port VSS ground

net n1 X
storage X Q
nextstate Q {A & (B | Q)}

device mpa pmos X A VDD 1.12 0.13
device mna nmos n1 A VSS 0.74 0.13
device mnb nmos X B n1 0.74 0.13
device mpk pmos X Q VDD 0.15 0.5
device mnk nmos X Q VSS 0.15 0.9
device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13

column mpa mna
column mnb
column mpk mnk
column mpo mno
