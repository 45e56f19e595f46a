cell C2R_X1 {Martin C-element with active-low reset, Q = C(A, B), RESET_B low forces Q = 0}

# ports and function as the cell has them; the devices only satisfy the
# description reader
port A input
port B input
port RESET_B input
port Q output
port VDD power
port VSS ground

net X
storage X Q
nextstate Q {RESET_B & ((A & B) | (Q & (A | B)))}

device mpo pmos Q X VDD 1.12 0.13
device mno nmos Q X VSS 0.74 0.13
column mpo mno
