cell ACP2_X1 {asymmetric C-element, Q rises when A and B are 1 and falls when A is 0}

# ports and function as the cell has them; the devices only satisfy the
# description reader
port A input
port B input
port Q output
port VDD power
port VSS ground

net X
storage X Q
nextstate Q {A & (B | Q)}

device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13
column mpo mno
